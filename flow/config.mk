# kosa_count on the stock flow
export DESIGN_NAME = kosa_count
export DESIGN_NICKNAME = kosa_count
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(KOSA_ROOT)/rtl/kosa_count.sv
export SDC_FILE = $(KOSA_ROOT)/flow/kosa_count.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Time both Liberty corners
# The stock flow repairs only the corner it reads, so both are given here.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Clock tree
# The kit's Liberty limits every fanout to 8, the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 60
export CTS_CLUSTER_DIAMETER = 60

# Routing tracks on the cells' grid
export MAKE_TRACKS = $(KOSA_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(KOSA_ROOT)/flow/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Fill the metal layers to the kit's density window
export USE_FILL = 1
