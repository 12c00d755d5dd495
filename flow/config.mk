# ------------------------------------------------------------------------------
# config.mk                 ORFS settings of the sequencer
# ------------------------------------------------------------------------------

PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(PROJECT_DIR)/rtl/sequencer.sv
export SDC_FILE        = $(PROJECT_DIR)/flow/sequencer.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# The stock flow repairs one corner unless both are named.

export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

# The stock power ring and TopMetal1 stripes do not fit in a core sized from
# the cells, so the outline is set.
export DIE_AREA      = 0 0 125 125
export CORE_AREA     = 17.5 17.5 107.5 107.5
export PLACE_DENSITY = 0.6
export MAKE_TRACKS   = $(PROJECT_DIR)/flow/make_tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# The Liberty fanout limit of 8 binds the tree too.

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ------------------------------------------------------------------------------
# Route and fill
# ------------------------------------------------------------------------------

export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl

# fill cells only, without the platform's decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# write_cdl takes each cell's pin order from the kit's own CDL
export CDL_FILE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
