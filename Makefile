CONFIG := signoff/angle_therm.toml
COSIM  := build/rtl/therm_cosim_512.vvp build/rtl/therm_cosim_128.vvp build/rtl/therm_cosim_64.vvp
RTL    := rtl/therm_ctrl.sv rtl/curvature.svh

.PHONY: all rtl test convert convert-d13 settings-check signoff curvature clean

all: rtl

rtl: $(COSIM)

# The logic behind d_cosim, for N = 512 (convert, powerdown) and N = 128 (convert_d13) and N = 64 (settings-check).
build/rtl/therm_cosim_%.vvp: $(RTL) benches/cosim/therm_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -I rtl -P therm_cosim.N=$* -o $@ rtl/therm_ctrl.sv benches/cosim/therm_cosim.sv

# Typical-corner conversion of the whole macro; prints count and ideal.
convert: rtl
	signoff sim $(CONFIG) convert --corner tt

convert-d13: rtl
	signoff sim $(CONFIG) convert_d13 --corner tt

# The whole-macro transient settings against gear with reltol 1e-4, 64 cycles at every corner in
# both modes. Not part of CI; its figures are recorded in the design notes (numerics).
settings-check: rtl
	signoff sim benches/settings.toml settings

test: rtl
	tclsh tests/run.tcl

signoff: rtl
	signoff run $(CONFIG)

# Regenerates rtl/curvature.svh from typical-corner DC runs.
curvature:
	tclsh scripts/fit_curvature.tcl

clean:
	rm -rf build
