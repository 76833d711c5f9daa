# Lane logic on the stock ASAP7 flow, run by flow/run.sh

LANE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export PLATFORM    = asap7
export DESIGN_NAME = lane_logic

export VERILOG_FILES = $(addprefix $(LANE_ROOT)/rtl/, \
	lane_logic.sv lane_ctrl.sv zcal_engine.sv ocal_search.sv word_adder.sv bit_sync.sv)
export SDC_FILE           = $(LANE_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Adders go to ABC as plain gates. The kit's full and half adder cells made a ripple chain of
# the checker's error sum, 70 ps too slow at the slow corner after routing, for no saving in area.
export ADDER_MAP_FILE =

# corners
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

# The port budgets count from the mean clock arrival, which exists only once the tree is
# built, so the repair after clock-tree synthesis runs in post_cts.tcl with the SDC read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL  = $(LANE_ROOT)/flow/post_cts.tcl
export LANE_SDC_FILE = $(LANE_ROOT)/flow/constraint.sdc

export NUM_CORES = 2

# floorplan
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
# Spread wider than the stock 0.6, the cells leave the detailed router fewer violations to repair.
export PLACE_DENSITY     = 0.40

