# Sequencer on the stock ihp-sg13g2 flow

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

MULLION_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export VERILOG_FILES = $(MULLION_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(MULLION_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Four slices, as in the array
export VERILOG_TOP_PARAMS = COLUMNS 4

# Die
export DIE_AREA = 0 0 170 170
export CORE_AREA = 17.5 17.5 152.5 152.5
export PLACE_DENSITY = 0.6

# Repair and time at both Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Clock tree within the Liberty fanout limit of 8
# A buffer distance of 100 um left no buffer between the levels of the tree on this die, so
# the root drove all 16 leaf buffers. 50 um puts one at each level.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Tracks on the cells' grid
export MAKE_TRACKS = $(MULLION_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(MULLION_ROOT)/flow/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Worst slack of each corner, for the flow script
export POST_FINAL_REPORT_TCL = $(MULLION_ROOT)/flow/corner_slack.tcl
