# PUF controller on sky130hd

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME = puf_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE = $(PROJECT_ROOT)/flow/puf_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
export NUM_CORES = 2

# Corners
# The slow cells are slower at -40 C than at 100 C on the critical path at 1.60 V, so
# that corner is timed beside the two others
export CORNERS = slow fast cold
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export COLD_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65

# Keep the pins 4 um clear of the core. With the default 1 um, a met4 power
# stripe on the core's edge put its met3 via pads beside the met3 pins, and
# detailed routing never cleared the spacing violations.
export CORE_MARGIN = 4

# Slack of each corner after the final extraction
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl
