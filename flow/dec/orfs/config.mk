# ----------------------------------------------------------------------------------------------
# config.mk            Decimation filter design for the stock OpenROAD flow
# ----------------------------------------------------------------------------------------------
DEC_ORFS := $(abspath $(dir $(DESIGN_CONFIG)))
DEC_ROOT := $(abspath $(DEC_ORFS)/../../..)
DEC_LIBS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
SEQ_ORFS := $(DEC_ROOT)/flow/seq/orfs

export DESIGN_NAME        = bomaz_dec
export DESIGN_NICKNAME    = bomaz_dec
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(DEC_ROOT)/rtl/bomaz_dec.sv
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1
export SDC_FILE           = $(DEC_ORFS)/constraint.sdc

# corners, repaired together
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(DEC_LIBS)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(DEC_LIBS)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES      = $(DEC_LIBS)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
# The core's corners lie on the tracks and rows (0.48 um by 3.78 um) with the sequencer's
# margins for the ring. At two thirds full, detailed routing took four passes and most of the
# flow's time; the core is sized for about half.
export DIE_AREA           = 0 0 470 466
export CORE_AREA          = 20.16 18.9 450.24 446.04
export PLACE_DENSITY      = 0.55
export MAKE_TRACKS        = $(SEQ_ORFS)/make_tracks.tcl

# clock tree
# Liberty's fanout limit of 8 holds on the clock net too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# The stock arguments with the two above, and no dummy loads: their outputs drive no net, so
# sign-off's timing finds drivers without parasitics.
export CTS_ARGS           = -sink_clustering_enable -repair_clock_nets \
                            -distance_between_buffers $(CTS_BUF_DISTANCE) \
                            -sink_clustering_size $(CTS_CLUSTER_SIZE) -dont_use_dummy_load

# routing
export FASTROUTE_TCL      = $(SEQ_ORFS)/fastroute.tcl
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
