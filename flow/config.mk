export DESIGN_NAME = readout_ctrl
export DESIGN_NICKNAME = readout_ctrl
export PLATFORM = ihp-sg13g2

# PROJECT_ROOT comes from flow/__main__.py.
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/readout_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/readout_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export PRE_FLOORPLAN_TCL = $(PROJECT_ROOT)/flow/dont_touch.tcl
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.7

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# Tracks on the cells' own grid, which the platform's default misses.
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# FILL
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
