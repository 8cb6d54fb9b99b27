# txpll control logic, ORFS configuration

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME     = txpll_ctrl
export DESIGN_NICKNAME = txpll_ctrl
export PLATFORM        = ihp-sg13g2

# Sources
# The delay cell stub is left out, so that the phase window cells map to the
# kit's own Liberty cell.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(filter-out $(RTL_DIR)/sg13g2_dlygate4sd3_1.sv,$(sort $(wildcard $(RTL_DIR)/*.sv)))
export SDC_FILE   = $(FLOW_DIR)/constraint.sdc
export TXPLL_SDC  = $(FLOW_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 4267

# Corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/preserve.tcl
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl

# Clock tree
# The Liberty fanout limit of 8 holds on clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export PRE_CTS_TCL = $(FLOW_DIR)/pre_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Routing and fill
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL      = 1
