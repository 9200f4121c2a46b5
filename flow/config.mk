FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = igura_logic
export DESIGN_NICKNAME = igura_logic
export PLATFORM = ihp-sg13g2

# DESIGN
# The slang front end reads return in a function and import inside a module, which Yosys's own does not.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)/igura_logic.sdc

# Area mapping: the word clock leaves ample slack, and the speed script adds a third of the cells as buffers
export ABC_AREA = 1

# The SDC again after the clock tree, since SDC_FILE is unset by then
export IGURA_SDC = $(FLOW_DIR)/igura_logic.sdc

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.62
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# The floorplan's timing repair works on the unbuffered reset tree, whose recovery it cannot mend and
# over which it stalls. Placement buffers that tree and repairs timing after it.
export REMOVE_ABC_BUFFERS = 1

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too, so leaves are clustered by 8 and the root is buffered.
export CTS_CLUSTER_SIZE = 8
export CTS_CLUSTER_DIAMETER = 60
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# The layer adjustments again for global routing only, since FASTROUTE_TCL is read at the floorplan and its
# adjustments also reach the placer's congestion estimate
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/global_route.tcl

# Fill without decap cells, which leave the router unclean here
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Metal fill for the density rules of the flow's DRC deck
export USE_FILL = 1
