FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = touna_seq
export DESIGN_NICKNAME = touna_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/touna_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/touna_seq.sdc
export TOUNA_SDC = $(SDC_FILE)

# Corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export OR_SEED = 1

# Finish
# Decap cells after routing break the rules, so we fill with plain fillers.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
