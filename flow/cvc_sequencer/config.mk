export DESIGN_NAME = cvc_sequencer
export PLATFORM = ihp-sg13g2

export SEQUENCER_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export PROJECT_ROOT := $(abspath $(SEQUENCER_DIR)/../..)

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/cvc_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQUENCER_DIR)/constraint.sdc
# The flow unsets SDC_FILE before clock tree synthesis, so post_cts.tcl finds the constraints under this name.
export SEQUENCER_SDC = $(SDC_FILE)

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5

# FLOORPLAN
# The core margin of 17.5 um holds the kit's TopMetal1 and TopMetal2 rings.
export DIE_AREA = 0 0 115 115
export CORE_AREA = 17.5 17.5 97.5 97.5
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(SEQUENCER_DIR)/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_DIR)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(SEQUENCER_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
# Metal fill is left to the chip, because the kit's density rules hold over the whole die.
export USE_FILL = 0
