FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_CONFIG_DIR)/..)

# DESIGN
export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc

# The SDC is unset once the tree is built, so it goes to the post-CTS hook under its own name.
export SEQUENCER_SDC = $(SDC_FILE)

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
# The core starts on the site and row grid (0.48 um by 3.78 um), so that the cells' pins fall on the
# tracks, and leaves room for the TopMetal ring.
export DIE_AREA = 0 0 124.8 128.52
export CORE_AREA = 17.28 18.9 107.52 109.62
export MAKE_TRACKS = $(FLOW_CONFIG_DIR)/tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_CONFIG_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# ROUTING
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl
export OR_SEED = 7

# FINISH
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export POST_FINAL_REPORT_TCL = $(FLOW_CONFIG_DIR)/corner_report.tcl
