# ----------------------------------------------------------------------------
# config.mk   stock flow settings for wtv_logic
# ----------------------------------------------------------------------------

# Paths count from this file, so a clone anywhere runs as it is.
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Design
export DESIGN_NAME        = wtv_logic
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(ROOT_DIR)/rtl/wtv_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# The flow unsets SDC_FILE before clock tree synthesis, so the hook reads
# the constraints under this name.
export WTV_SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# Floorplan
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export MAKE_TRACKS       = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL     = $(FLOW_DIR)/fastroute.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree too, at the leaves and at
# the root.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# Fill
# Decap cells are left out, and the fillers go in ahead of detailed routing
# so that the router sees them.
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl
