FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = dulfuse_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/dulfuse_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export DULFUSE_SDC = $(FLOW_DIR)/constraint.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# CLOCK TREE
# The tree moves the port budgets, so timing is repaired after it in POST_CTS_TCL.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
