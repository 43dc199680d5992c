# OpenROAD-flow-scripts configuration of the channel logic on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export PLATFORM = sky130hd
export DESIGN_NAME = rdo_logic
export DESIGN_NICKNAME = rdo_logic

# Design
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/,rdo_logic.sv rdo_sequencer.sv rdo_selftest.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/rdo_logic.sdc

# ABC would otherwise read the SDC's period in ns as picoseconds and size for 2 GHz.
export ABC_CLOCK_PERIOD_IN_PS = 500000
export ABC_AREA = 1

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.15

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# Slack at each corner after the final extraction
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

# Run
export OR_SEED = 1
export NUM_CORES = 4
