# ----------------------------------------------------------------------------------------------
# config.mk            Sequencer design for the stock OpenROAD flow
# ----------------------------------------------------------------------------------------------
SEQ_ORFS := $(abspath $(dir $(DESIGN_CONFIG)))
SEQ_ROOT := $(abspath $(SEQ_ORFS)/../../..)
SEQ_LIBS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME        = bomaz_seq
export DESIGN_NICKNAME    = bomaz_seq
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(SEQ_ROOT)/rtl/bomaz_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQ_ORFS)/constraint.sdc

# corners, repaired together
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SEQ_LIBS)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(SEQ_LIBS)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES      = $(SEQ_LIBS)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
# The core's corners lie on the tracks and rows (0.48 um by 3.78 um), the ring needs 17.5 um
# around the core, and the TopMetal1 straps need a core at least 54 um wide.
export DIE_AREA           = 0 0 100 98
export CORE_AREA          = 20.16 18.9 81.6 79.38
export PLACE_DENSITY      = 0.5
export MAKE_TRACKS        = $(SEQ_ORFS)/make_tracks.tcl

# clock tree
# Liberty's fanout limit of 8 holds on the clock net too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# routing
export FASTROUTE_TCL      = $(SEQ_ORFS)/fastroute.tcl
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
