# trim_search on IHP SG13G2, stock OpenROAD-flow-scripts (python3 -m botspark.flow)

export DESIGN_NAME = trim_search
export DESIGN_NICKNAME = trim_search
export PLATFORM = ihp-sg13g2

TRIM_SEARCH_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
TRIM_SEARCH_ROOT := $(abspath $(TRIM_SEARCH_DIR)/../..)

export VERILOG_FILES = $(TRIM_SEARCH_ROOT)/rtl/trim_search.sv
export SDC_FILE = $(TRIM_SEARCH_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1

# timing at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan: 140 um core inside the TopMetal power ring
export DIE_AREA = 0 0 200 200
export CORE_AREA = 30 30 170 170
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(TRIM_SEARCH_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(TRIM_SEARCH_DIR)/fastroute.tcl

# clock tree: Liberty allows a fanout of 8, the tree's leaves and root included
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The SDC budgets the ports against the built tree, so timing repair after CTS runs in
# post_cts.tcl once the SDC has been read again. SDC_FILE is gone by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TRIM_SEARCH_DIR)/post_cts.tcl
export TRIM_SEARCH_SDC = $(SDC_FILE)

# decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
