# Lane logic on ihp-sg13g2

# Design
export DESIGN_NAME = lane_logic
export DESIGN_NICKNAME = lane_logic
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(sort $(wildcard $(LANE_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LANE_SDC)

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Map and size against the slow corner, which binds setup.
export LIB_FILES = $(SLOW_LIB_FILES)
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.50
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl

# Clock tree
# Liberty limits every net, clock nets too, to a fanout of 8.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 60

# Routing
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl
# Plain fillers, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Run time
export NUM_CORES = 2
