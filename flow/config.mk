FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM = ihp-sg13g2

# the package first, then every other module
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(wildcard $(RTL_DIR)/*_pkg.sv) $(filter-out %_pkg.sv,$(sort $(wildcard $(RTL_DIR)/*.sv)))
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# repair at both library corners, not the typical one alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# the liberty fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# decap cells break rule M1.b of the kit's DRC deck
export USE_FILL = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
