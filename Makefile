CONFIG := signoff/angle_therm.toml
PYTHON_EXE ?= python3
COSIM  := build/rtl/therm_cosim_512.vvp build/rtl/therm_cosim_256_16.vvp build/rtl/therm_cosim_64.vvp
RTL    := rtl/therm_ctrl.sv rtl/curvature.svh

.PHONY: all rtl test convert convert-d13 settings-check crossings route-cases signoff curvature model-parameters area plots flow layout clean

all: rtl

rtl: $(COSIM)

# The logic behind d_cosim, for N = 512 (convert, powerdown), N = 256 with a 16-cycle first window
# (convert_d13) and N = 64 (settings-check).
build/rtl/therm_cosim_256_16.vvp: $(RTL) benches/cosim/therm_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -I rtl -P therm_cosim.N=256 -P therm_cosim.FIRST=16 -o $@ rtl/therm_ctrl.sv benches/cosim/therm_cosim.sv

build/rtl/therm_cosim_%.vvp: $(RTL) benches/cosim/therm_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -I rtl -P therm_cosim.N=$* -o $@ rtl/therm_ctrl.sv benches/cosim/therm_cosim.sv

# Typical-corner conversion of the whole macro; prints count and ideal.
convert: rtl layout
	signoff sim $(CONFIG) convert --corner tt

convert-d13: rtl layout
	signoff sim $(CONFIG) convert_d13 --corner tt

# The whole-macro transient settings against gear with reltol 1e-4, 64 cycles at every corner in
# both modes. Not part of CI; its figures are recorded in the design notes (integration).
settings-check: rtl layout
	signoff sim benches/settings.toml settings

# Each block's shortest bench, the loop deck and the trim bench once at the crossings of the corners,
# slow and hot and fast and cold at both VDDA and VDDD extremes. Not part of CI; its figures are
# recorded in the design notes (crossings).
CROSSINGS := ss_hot_a297_d108,ss_hot_a297_d132,ss_hot_a363_d108,ss_hot_a363_d132,ff_cold_a297_d108,ff_cold_a297_d132,ff_cold_a363_d108,ff_cold_a363_d132
CROSSING_BENCHES := bias_wake comparator_decision comparator_kick integrator_step level_shift ota_gain phases_timing switch_drive loop trim

crossings: rtl layout
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 2

# The offset bench with the sense route at half and at twice the plan's length, tt at 3.3 V, once.
# Not part of CI; its figures are recorded in the design notes (integrator).
route-cases: rtl layout
	signoff sim $(CONFIG) offset --corner tt --at vdd=3.3 --at route_length=0.5,2 --samples 0 --out build/route-cases

test: rtl
	tclsh tests/run.tcl

signoff: rtl layout
	signoff run $(CONFIG)
	signoff run signoff/sensor_core.toml

# The drawn sensor core, and its picture in the design notes.
layout: build/layout/sensor_core.gds

build/layout/sensor_core.gds: layout/sensor_core.py
	$(PYTHON_EXE) layout/sensor_core.py $@

doc/sensor_core_layout.png: build/layout/sensor_core.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

# Regenerates the model's typical-corner parameters, which the logic's testbench uses, from DC and
# wake runs of the extracted core and the schematics.
model-parameters: layout
	signoff sim benches/model.toml model --corner tt --out build/model-parameters
	cp build/model-parameters/spec/model/tt/therm_analog_params.svh model/therm_analog_tt.svh

# The logic through the stock OpenROAD flow, with its timing, routing and LVS figures (about 13
# minutes on 2 cores).
flow:
	tclsh scripts/flow.tcl

# The datasheet's plots, from the trim bench with its mismatch samples at every corner and the
# wake bench at the typical corner. Needs gnuplot with the pngcairo terminal.
plots: layout
	signoff sim $(CONFIG) trim --out build/plots/trim -j 2
	signoff sim $(CONFIG) wake --corner tt --out build/plots/wake
	tclsh scripts/plots/error_vs_temperature.tcl build/plots/trim/spec/trim doc/error_vs_temperature.png
	tclsh scripts/plots/wake.tcl build/plots/wake/spec/wake/tt doc/wake.png

# Device area of each analog block, the basis of the macro's area estimate in the datasheet.
area:
	tclsh scripts/area.tcl

# Regenerates rtl/curvature.svh from typical-corner DC runs.
curvature:
	tclsh scripts/fit_curvature.tcl

clean:
	rm -rf build
