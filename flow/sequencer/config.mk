# Sequencer in the stock flow

SEQUENCER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQUENCER_ROOT := $(abspath $(SEQUENCER_FLOW)/../..)

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

# sources
export VERILOG_FILES      = $(SEQUENCER_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQUENCER_FLOW)/constraint.sdc

# The flow unsets SDC_FILE before its post-tree hook, which reads the SDC again.
export SEQUENCER_SDC = $(SEQUENCER_FLOW)/constraint.sdc

# corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# The platform's grid needs a core wider than 53.6 um for its TopMetal1 straps.
export DIE_AREA      = 0 0 100 100
export CORE_AREA     = 20.16 18.9 80.16 79.38
export MAKE_TRACKS   = $(SEQUENCER_FLOW)/make_tracks.tcl
export PLACE_DENSITY = 0.5

# clock tree
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQUENCER_FLOW)/post_cts.tcl

# timing repair
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# routing
export FASTROUTE_TCL                = $(SEQUENCER_FLOW)/fastroute.tcl
export OR_SEED                      = 7
export DETAILED_ROUTE_END_ITERATION = 64

# No decaps: the flow fills after detailed routing, where their Metal1 can short the routes.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# One thread: CI runs the other benches beside the flow.
export NUM_CORES = 1
