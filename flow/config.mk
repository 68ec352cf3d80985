export DESIGN_NAME = trim_calibrator
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/trim_calibrator.sv
export SDC_FILE      = $(DESIGN_DIR)/trim_calibrator.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The flow repairs only the corners it is given. Hold is repaired to 100 ps, since the flow repairs
# without the 5 % derate that the slack is judged with.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl

# CLOCK TREE
# The Liberty's fanout limit of 8 holds for clock nets too, so clusters stay at 8 sinks and the
# root gets buffers every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The tree is built below the clock gate only. Left to itself, the tree builder buffers clk ahead
# of the latch and the AND gate and pads the latch's branch with delay buffers to match the
# registers, and those eight buffers keep toggling after READY (about 68 uW at tt).
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets gated_clk \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -distance_between_buffers $(CTS_BUF_DISTANCE)

# Only the outputs are buffered. The decisions come straight from the macro's DOUT drivers, and an
# input buffer on each would toggle with DOUT in every read after READY.
export BUFFER_PORTS_ARGS = -outputs

# ROUTING
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Fill is placed after detailed routing, and the kit's decap cells carry Metal1 beyond their rails,
# so fill is kept to plain filler cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
