# rx_logic through the stock ORFS flow on asap7 (flow/run.sh)
PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export PLATFORM    = asap7
export DESIGN_NAME = rx_logic

export VERILOG_FILES      = $(addprefix $(PROJECT_DIR)/,$(shell cat $(PROJECT_DIR)/rtl/rx_logic.f))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_DIR)/flow/constraint.sdc

# corners, slow library for synthesis
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.40

# We repair hold past zero, so the fast corner keeps its margin after routing.
export HOLD_SLACK_MARGIN = 20

# corner report
export POST_FINAL_REPORT_TCL = $(PROJECT_DIR)/flow/corners.tcl
