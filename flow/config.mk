# ----------------------------------------------------------------------------
# config.mk   pa_ctrl in the stock flow on ihp-sg13g2
# ----------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME        = pa_ctrl
export PLATFORM           = ihp-sg13g2
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/pa_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/pa_ctrl.sdc

# floorplan
# The platform's grid needs a core of about 100 um for its TopMetal2 straps,
# so the few cells sit at a low utilisation.
export DIE_AREA           = 0 0 140 140
export CORE_AREA          = 17.5 17.5 122.5 122.5
export PLACE_DENSITY      = 0.60

# Timing is repaired at both corners, with the platform's slow and fast
# Liberty files, and hold is overfixed a little against the derate.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.10
export TNS_END_PERCENT    = 100

# clock tree
# Liberty's fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# routing
# The platform's tracks miss the cells' grid, so these follow it.
export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# fill, without decap cells
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
