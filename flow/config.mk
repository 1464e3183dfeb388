# ==========================================================================
# config.mk    OpenROAD flow settings for the SAR controller
# ==========================================================================
# DESIGN_CONFIG must be an absolute path, because make runs in $FLOW_HOME.
FLOW_DIR    := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME            = sar_ctrl
export DESIGN_NICKNAME        = sar_ctrl
export PLATFORM               = ihp-sg13g2

export WORK_HOME              = $(PROJECT_DIR)/build/flow
export VERILOG_FILES          = $(PROJECT_DIR)/rtl/sar_ctrl.sv
export SDC_FILE               = $(FLOW_DIR)/sar_ctrl.sdc
export SYNTH_HDL_FRONTEND     = slang

# --------------------------------------------------------------------------
# Corners
# --------------------------------------------------------------------------
# The platform gives SLOW_LIB_FILES and FAST_LIB_FILES. Hold is repaired
# with 0.1 ns to spare, because timing with one corner loaded differs from
# the flow's two-corner session by a few tens of ps.
export CORNERS                = slow fast
export HOLD_SLACK_MARGIN      = 0.1

# --------------------------------------------------------------------------
# Floorplan and placement
# --------------------------------------------------------------------------
export CORE_UTILIZATION       = 30
export PLACE_DENSITY          = 0.60
export MAKE_TRACKS            = $(FLOW_DIR)/make_tracks.tcl

# --------------------------------------------------------------------------
# Clock tree
# --------------------------------------------------------------------------
# The Liberty fanout limit of 8 also binds the tree, so leaf clusters hold
# at most 8 sinks and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

# Timing is repaired in POST_CTS_TCL instead, once the SDC has been read
# again with the tree built. SDC_FILE is unset by then, so the hook gets
# the path under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export CONTROLLER_SDC         = $(SDC_FILE)

# --------------------------------------------------------------------------
# Routing
# --------------------------------------------------------------------------
export FASTROUTE_TCL          = $(FLOW_DIR)/fastroute.tcl

# Decap cells are left out of the fill, and the fill is placed ahead of
# detailed routing so that the router sees it.
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL   = $(FLOW_DIR)/fill.tcl
