# pll_ctrl on the stock ORFS flow for ihp-sg13g2

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)../rtl/pll_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)constraint.sdc

# Time and repair both corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# Floorplan and placement
export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.65
export CORE_MARGIN      = 17.5

# The Liberty's fanout limit of 8 binds the clock tree's leaves too
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# Tracks on the cells' grid, and a lighter layer adjustment
export MAKE_TRACKS   = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Fill without decap cells, placed before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Slack of both corners and of the Gray crossing, after the final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)report.tcl
