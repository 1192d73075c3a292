#-------------------------------------------------------------------------------
# config.mk  ORFS settings of ctrl on IHP SG13G2
#-------------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

#-------------------------------------------------------------------------------
# Design
#-------------------------------------------------------------------------------

export DESIGN_NAME        = ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(ROOT_DIR)/rtl/ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

#-------------------------------------------------------------------------------
# Corners
#-------------------------------------------------------------------------------

# The stock flow repairs a single corner unless both are named
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

#-------------------------------------------------------------------------------
# Floorplan
#-------------------------------------------------------------------------------

# The core ring needs the platform's 17.5 um margin on every side
export DIE_AREA           = 0 0 95 95
export CORE_AREA          = 17.5 17.5 77.5 77.5
export PLACE_DENSITY      = 0.5

# The platform's tracks miss the cell grid, which slows the router
export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

#-------------------------------------------------------------------------------
# Clock tree and fill
#-------------------------------------------------------------------------------

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Decap cells are left out of the fill, as they break the routing
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
