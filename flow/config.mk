CTRL_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = ormira_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(CTRL_FLOW_DIR)/../rtl/ormira_ctrl.sv
export SDC_FILE      = $(CTRL_FLOW_DIR)/ormira_ctrl.sdc

# Yosys's own reader takes this file too; slang is the complete SystemVerilog front end.
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# The platform's tracks miss the cell grid (0.48 um sites, 3.78 um rows).
export MAKE_TRACKS   = $(CTRL_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CTRL_FLOW_DIR)/fastroute.tcl

# CLOCK TREE
# The Liberty fanout limit of 8 holds on the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill goes in after detailed routing, where decap cells are not clean, so only plain fill is used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
