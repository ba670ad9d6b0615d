# PELAD sequencer, ORFS on ihp-sg13g2

FLOW_DIR    := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = pelad_seq
export DESIGN_NICKNAME = pelad_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/pelad_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/pelad_seq.sdc

# time both Liberty corners
export CORNERS = slow fast

# size the floorplan
# The core's corner and size are whole sites (0.48 um) and rows (3.78 um, nine 0.42 um tracks),
# so that the tracks of flow/tracks.tcl fall on the cells' pins. A core narrower or lower than
# about 55 um leaves the stock grid no room for its TopMetal straps (PDN-0185).
export DIE_AREA  = 0 0 93.12 102.06
export CORE_AREA = 17.76 18.90 75.36 83.16
export PLACE_DENSITY = 0.55

# set the tracks and routing
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# cluster the clock tree
# The Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair timing with a margin
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
