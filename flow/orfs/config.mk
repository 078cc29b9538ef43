export DESIGN_NAME = lo_ctrl
export DESIGN_NICKNAME = lo_ctrl
export PLATFORM = ihp-sg13g2

LO_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
LO_ROOT := $(abspath $(LO_FLOW)/../..)

# SOURCES
export VERILOG_FILES = $(sort $(wildcard $(LO_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LO_FLOW)/lo_ctrl.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(LO_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(LO_FLOW)/fastroute.tcl

# CLOCK TREE
# The kit's Liberty allows a fanout of 8, which binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Leaves drive at most 8 flip-flops, so buffers above buf_8 only add clock power.
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_8

# The SDC is read again once the tree is built, so timing repair sees propagated clocks.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LO_FLOW)/post_cts.tcl
export LO_CTRL_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.05

# FINISH
# The decaps carry Activ into the rows, where the kit's Activ fill does not fit.
export FILL_CELLS = sg13g2_decap_8 sg13g2_decap_4 sg13g2_fill_2 sg13g2_fill_1
export USE_FILL = 1
export POST_FINAL_REPORT_TCL = $(LO_FLOW)/corner_slack.tcl
