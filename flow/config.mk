#------------------------------------------------------------------------------
# config.mk   Stock OpenROAD flow settings of the wake-up sequencer
#------------------------------------------------------------------------------
SEQ_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQ_KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ==============================================================================
# Design
# ==============================================================================
export DESIGN_NAME       = ilorcn_seq
export PLATFORM          = ihp-sg13g2
export VERILOG_FILES     = $(SEQ_FLOW_DIR)/../rtl/ilorcn_seq.sv
export SDC_FILE          = $(SEQ_FLOW_DIR)/ilorcn_seq.sdc
export PRE_FLOORPLAN_TCL = $(SEQ_FLOW_DIR)/keep_synchroniser.tcl

# ==============================================================================
# Corners
# ==============================================================================
# The kit's Liberty (revision 0.1.4) rather than the platform's older copies (0.1.3), so that
# the flow repairs against the views that the timing after the flow loads.
export LIB_FILES         = $(SEQ_KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SEQ_KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(SEQ_KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# ==============================================================================
# Floorplan and placement
# ==============================================================================
# The platform's power grid needs a core of about 54 um or more for its TopMetal stripes
# (PDN-0185 on a 53 um core), so the 60 um core is three times the area that the cells need.
export DIE_AREA          = 0 0 100 100
export CORE_AREA         = 20 20 80 80
export TNS_END_PERCENT   = 100
export MAKE_TRACKS       = $(SEQ_FLOW_DIR)/make_tracks.tcl

# ==============================================================================
# Clock tree and repair
# ==============================================================================
# The kit's Liberty limits every pin to a fanout of 8, the clock tree's too
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.1

# ==============================================================================
# Routing and fill
# ==============================================================================
export FASTROUTE_TCL     = $(SEQ_FLOW_DIR)/fastroute.tcl
export OR_SEED           = 1

# Decap cells break the kit's rule M1.b, so fill uses fill cells alone
export FILL_CELLS        = sg13g2_fill_1 sg13g2_fill_2
