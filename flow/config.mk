# ============================================================================
# config.mk  OpenROAD flow settings for the sequencer
# ============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME  = ermsha_seq
export PLATFORM     = ihp-sg13g2

export VERILOG_FILES      = $(ROOT_DIR)/rtl/ermsha_seq.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

LIB_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Both corners are repaired, because the stock flow repairs only one. The
# views are the PDK's own, which the sign-off timing also reads.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES      = $(LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

# The core keeps the platform's 17.5 um margin for the power rings, and is
# made wide enough for the stock grid's TopMetal stripes (PDN-0185 at 55 um)
export DIE_AREA      = 0 0 120 120
export CORE_AREA     = 17.5 17.5 102.5 102.5
export PLACE_DENSITY = 0.35

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------

# The platform's tracks miss the cell grid, so they are made afresh
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# The fill goes in after detailed routing, and decap cells carry Metal1 inside
# the row that routes may cross, so only the empty fillers are used
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
