export DESIGN_NAME = sar_logic
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export VERILOG_FILES = $(FLOW_DIR)/../rtl/sar_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
# sdc_file is unset after the tree; post_cts.tcl reads it under this name
export LOGIC_SDC = $(FLOW_DIR)/constraint.sdc

export CORE_UTILIZATION = 40
export IO_CONSTRAINTS = $(FLOW_DIR)/pins.tcl
export PLACE_DENSITY = 0.60

# both liberty corners in every stage, so the flow repairs setup at slow and hold at fast
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
# a buffer every 50 um keeps the root within that fanout
export CTS_BUF_DISTANCE = 50

# timing repair after the tree, with port budgets from the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# each corner's worst slacks after extraction
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl

# the platform's tracks miss the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
# metal fill: a macro carries its own
export USE_FILL = 1
