# regtap_ctrl on ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# design
export DESIGN_NAME = regtap_ctrl
export DESIGN_NICKNAME = regtap_ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(FLOW_DIR)/../rtl/regtap_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/regtap_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The stock scripts unset SDC_FILE before CTS, so the hook finds the SDC by this name.
export REGTAP_SDC = $(SDC_FILE)

# corners
# The stock flow repairs one corner unless both are named.
export CORNERS = slow fast

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# clock tree
# Liberty's fanout limit of 8 binds the tree's leaves as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair
# The port budgets count from the built tree, so timing is repaired once the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fill, without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# per-corner reports
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_corners.tcl
