# ============================================================================
# config.mk   row sequencer on ihp-sg13g2 sg13g2_stdcell
# ============================================================================

FLOW_DIR                     := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT_DIR                     := $(abspath $(FLOW_DIR)/..)

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME            = row_sequencer
export DESIGN_NICKNAME        = row_sequencer
export PLATFORM               = ihp-sg13g2

export VERILOG_FILES          = $(ROOT_DIR)/rtl/row_sequencer.sv
export SDC_FILE               = $(FLOW_DIR)/constraint.sdc

# The native Verilog reader stops on the decode function, so slang reads the RTL
export SYNTH_HDL_FRONTEND     = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.5

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# The power ring needs a core of 100 um or more with 20 um to the die edge.
# The corners sit on the 0.48 by 3.78 um site grid, or the floorplan shrinks
# the core to the rows that fit.
export DIE_AREA               = 0 0 140.64 147.42
export CORE_AREA              = 20.16 22.68 120.48 124.74

export PLACE_DENSITY          = 0.60
export MAKE_TRACKS            = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL          = $(FLOW_DIR)/fastroute.tcl

# ----------------------------------------------------------------------------
# Clock tree and repair
# ----------------------------------------------------------------------------

# Liberty's fanout limit of 8 holds on the clock net as well
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

# Port delays count from the built tree, so timing repair waits for the SDC
# to be read again after clock tree synthesis. SDC_FILE is unset by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export SEQUENCER_SDC          = $(FLOW_DIR)/constraint.sdc

# ----------------------------------------------------------------------------
# Finish
# ----------------------------------------------------------------------------

# Decap cells break the kit's rule M1.b, so fill with filler cells alone
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL               = 1

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

export NUM_CORES              = 2
export OR_SEED                = 1
