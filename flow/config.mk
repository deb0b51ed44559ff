export DESIGN_NAME = tiq_seq
export PLATFORM    = ihp-sg13g2

export TIQ_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES ?= $(TIQ_ROOT)/rtl/tiq_seq.sv
export SDC_FILE = $(TIQ_ROOT)/flow/tiq_seq.sdc

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# floorplan
# the power ring needs a core of about 100 um, 20 um inside the die
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.55
export MAKE_TRACKS = $(TIQ_ROOT)/flow/make_tracks.tcl

# clock tree
# the Liberty fanout limit of 8 binds the tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(TIQ_ROOT)/flow/fastroute.tcl
export DETAILED_ROUTE_END_ITERATION = 20
export MAX_REPAIR_TIMING_ITER = 50

# decap cells break rule M1.b, so fill with fill cells alone
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 7
