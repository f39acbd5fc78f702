# fbi_seq through the stock ORFS flow on ihp-sg13g2
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME = fbi_seq
export DESIGN_NICKNAME = fbi_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/fbi_seq.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# SDC_FILE is erased before CTS, so the post-CTS hook reads it under a name of its own
export FBI_SEQ_SDC = $(SDC_FILE)

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5

# floorplan
# Edges sit on the 0.48 um site and 0.42 um track grids. The margin of about 17.6 um holds the
# platform's TopMetal ring.
export DIE_AREA = 0 0 100.8 100.8
export CORE_AREA = 17.76 17.64 83.04 83.16
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export PLACE_DENSITY = 0.6

# clock tree
# Liberty's fanout limit of 8 holds on the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl
export OR_SEED = 1

# fill, plain fillers without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 3
