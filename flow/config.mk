FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_SOURCE)/..)

export DESIGN_NAME = decoder
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/decoder.sv
export SDC_FILE = $(FLOW_SOURCE)/decoder.sdc

# CORNERS
# Repair and report both corners, not the typical library alone.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCE)/corner_slack.tcl

# FLOORPLAN
# The power ring sits in the 17.5 um margin and wants a core of 100 um or more.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(FLOW_SOURCE)/tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# Decap cells placed after detailed routing are left out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
