THERM_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
THERM_ROOT := $(abspath $(THERM_FLOW)/..)

export DESIGN_NAME     = therm_ctrl
export DESIGN_NICKNAME = therm_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES        = $(THERM_ROOT)/rtl/therm_ctrl.sv
export VERILOG_INCLUDE_DIRS = $(THERM_ROOT)/rtl
export SDC_FILE             = $(THERM_FLOW)/constraint.sdc

# The SDC is sourced again after the clock tree, when SDC_FILE is no longer set.
export THERM_SDC = $(THERM_FLOW)/constraint.sdc

# SYNTHESIS
# At 1 MHz area matters more than speed. Booth multipliers are a third smaller than the default
# Kogge-Stone adder arrays, and the generic ABC pass inside Yosys' synth is skipped because it
# swept the multipliers for over 20 minutes before the flow's own ABC mapping.
export SYNTH_OPERATIONS_ARGS = -booth
export SYNTH_ARGS            = -noabc
export ABC_AREA              = 1

# CORNERS
# Both corners are repaired, so that hold is met at the fast one too.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.65
export MAKE_TRACKS      = $(THERM_FLOW)/make_tracks.tcl

# CLOCK TREE AND REPAIR
# Liberty limits fanout to 8, clock nets included, so the leaf clusters are kept at 8 and the
# root is buffered along its length.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(THERM_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1

# ROUTING
export FASTROUTE_TCL = $(THERM_FLOW)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
export OR_SEED       = 42
