#-------------------------------------------------------------------------------
# config.mk  stock sg13g2 flow settings for the wake-up controller
#-------------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PUMOD_ROOT := $(abspath $(FLOW_DIR)/..)

#-------------------------------------------------------------------------------
# Design
#-------------------------------------------------------------------------------
export DESIGN_NAME        = pumod_ctrl
export DESIGN_NICKNAME    = pumod_ctrl
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(PUMOD_ROOT)/rtl/pumod_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs
export CONTROLLER_SDC_FILE = $(SDC_FILE)

#-------------------------------------------------------------------------------
# Corners
#-------------------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1

#-------------------------------------------------------------------------------
# Floorplan and placement
#-------------------------------------------------------------------------------
# The platform's power ring and TopMetal straps need a core wider than about
# 55 um, so the 278 um^2 of cells sit at 5 % utilisation.
export CORE_UTILIZATION   = 5
export PLACE_DENSITY      = 0.65

# The platform's tracks miss the cell grid (0.48 um sites, 0.42 um rows).
export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl

# Decap cells are left out of the fill.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

#-------------------------------------------------------------------------------
# Clock tree
#-------------------------------------------------------------------------------
# The Liberty fanout limit of 8 binds the clock tree's leaves and root too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

#-------------------------------------------------------------------------------
# Routing
#-------------------------------------------------------------------------------
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl
