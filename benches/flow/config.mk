export DESIGN_NAME = eismixer_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(EISMIXER_ROOT)/rtl/eismixer_ctrl.sv
export SDC_FILE = $(EISMIXER_ROOT)/benches/flow/eismixer_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
# The kit's power ring needs the 17.5 um margin around the core.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.5

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.2

# CLOCK TREE
# The cells' fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cells' grid, which slows detailed routing.
export MAKE_TRACKS = $(EISMIXER_ROOT)/benches/flow/tracks.tcl
export FASTROUTE_TCL = $(EISMIXER_ROOT)/benches/flow/fastroute.tcl

# Fillers go in before detailed routing and without decap cells, which left the
# routed layout clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(EISMIXER_ROOT)/benches/flow/fillers.tcl
