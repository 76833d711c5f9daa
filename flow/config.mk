# Lane logic on the stock ASAP7 flow, run by flow/run.sh

LANE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export PLATFORM    = asap7
export DESIGN_NAME = lane_logic

export VERILOG_FILES = $(addprefix $(LANE_ROOT)/rtl/, \
	lane_logic.sv lane_ctrl.sv zcal_engine.sv ocal_search.sv bit_sync.sv)
export SDC_FILE           = $(LANE_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

export NUM_CORES = 2

# floorplan
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.55

# The placer's timing mode aborts on cells whose slow and fast arcs differ.
export GPL_TIMING_DRIVEN = 0
