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

# Fill the rows without decap cells
# The wide fill cells carry dummy Activ and GatPoly, which the block needs
# for the kit's density window.
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1

# Leave the layer fill to flow/fill.py
export USE_FILL = 0
