#-----------------------------------------------------------------------
# config.mk : stock OpenROAD flow settings of the controller
#-----------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME        = vescar_bist
export DESIGN_NICKNAME    = vescar_bist
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/vescar_bist.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both Liberty corners (the platform's SLOW_LIB_FILES and FAST_LIB_FILES)
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1

# Floorplan and placement
export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.60

# The Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# The platform's tracks miss the cell grid; these pitches route faster
export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# Filler only: decap cells placed this late break the detailed route
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
