# ==============================================================================
# config.mk : OpenROAD flow settings of the test controller
# ==============================================================================

CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = bhasel_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(CONFIG_DIR)/../rtl/bhasel_ctrl.sv
export SDC_FILE           = $(CONFIG_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# SDC_FILE is unset by the time the post-CTS hook reads the SDC again, so the
# hook takes the path under a name of its own.
export BHASEL_SDC         = $(SDC_FILE)

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The core margin holds the platform's TopMetal power ring, and the core is
# wide enough for its first TopMetal1 stripe.
export DIE_AREA           = 0 0 96 96
export CORE_AREA          = 17.5 17.5 78.5 78.5
export PLACE_DENSITY      = 0.5
export MAKE_TRACKS        = $(CONFIG_DIR)/make_tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# The Liberty fanout limit of 8 binds the clock tree as well as the data nets,
# so leaves are clustered by 8 at most and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(CONFIG_DIR)/post_cts.tcl

# ------------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------------
# Only plain fillers are placed. They go in before detailed routing, so the
# router's DRC sees them.
export FASTROUTE_TCL        = $(CONFIG_DIR)/fastroute.tcl
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(CONFIG_DIR)/fill.tcl
