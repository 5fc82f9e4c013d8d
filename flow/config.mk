FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# DESIGN
export PLATFORM    = asap7
export DESIGN_NAME = pll_ctrl

export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/pll_ctrl.sdc

# CORNERS
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 20

# The flow takes every core of the machine. At the lowest priority it got almost no processor
# beside the loop benches and overran sign-off's time-out for its bench.
export NUM_CORES := $(shell nproc)
