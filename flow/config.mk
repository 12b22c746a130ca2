# ============================================================================
# config.mk               ORFS settings for the controller
# ============================================================================

FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT     := $(abspath $(FLOW_SOURCE)/..)

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = ocast_ctrl
export DESIGN_NICKNAME    = ocast_ctrl
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT)/rtl/ocast_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_SOURCE)/ocast_ctrl.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION   = 20
export PLACE_DENSITY      = 0.60

# Decap cells are clean only when placed before detailed routing, and the
# stock flow fills after it, so fill takes plain filler cells.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

# The Liberty fanout limit of 8 binds the tree as well, at leaves and root.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

# The platform's tracks miss the cell grid, so both hooks replace them.
export MAKE_TRACKS        = $(FLOW_SOURCE)/make_tracks.tcl
export FASTROUTE_TCL      = $(FLOW_SOURCE)/fastroute.tcl
