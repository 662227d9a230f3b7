# Search logic through the stock flow

# Paths count from this file, so a clone works from any folder.
export PROJECT_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export PROJECT_ROOT := $(abspath $(PROJECT_FLOW)/..)

# Design
export DESIGN_NAME = search
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_ROOT)/design/search.sv
export SDC_FILE = $(PROJECT_FLOW)/constraint.sdc

# The platform's map file turns OPENROAD_CLKGATE into sg13g2_lgcp_1 only with this define.
export VERILOG_DEFINES = -DOPENROAD_CLKGATE

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.6

# The platform's tracks miss the cells' grid of 0.48 um across and 0.42 um up.
export MAKE_TRACKS = $(PROJECT_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_FLOW)/fastroute.tcl

# Clock tree: the Liberty fanout limit of 8 binds its leaves, and the root needs a buffer distance.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree, against port budgets from its mean arrival
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_FLOW)/post_cts.tcl
export SEARCH_SDC = $(SDC_FILE)
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
