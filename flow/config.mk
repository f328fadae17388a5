export DESIGN_NAME = rxctl
export DESIGN_NICKNAME = rxctl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(QUIRNEL_ROOT)/rtl/rxctl.sv
export SDC_FILE = $(QUIRNEL_ROOT)/flow/rxctl.sdc
export RXCTL_SDC = $(SDC_FILE)

# FLOORPLAN
export DIE_AREA = 0 0 110 110
export CORE_AREA = 17.5 17.5 92.5 92.5
export PLACE_DENSITY = 0.5

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty allows a fanout of 8, which binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(QUIRNEL_ROOT)/flow/post_cts.tcl

# ROUTING
# The platform's tracks miss the cells' grid, so the tracks follow the cell pitches.
export MAKE_TRACKS = $(QUIRNEL_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(QUIRNEL_ROOT)/flow/fastroute.tcl

# No decap cells among the fillers.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
