# Decimator flow settings

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design and sources
export DESIGN_NAME = sinc3_decimator
export DESIGN_NICKNAME = sinc3_decimator
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_DIR)/rtl/sinc3_decimator.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)constraint.sdc

# Pass the SDC again under a name of its own, since SDC_FILE is unset by the time the tree is built.
export DECIMATOR_SDC = $(FLOW_DIR)constraint.sdc

# Give ABC the real period in ps, because the flow would take the SDC's ns figure as ps.
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# Slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.45

# Repair after the tree, with the ports budgeted against it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl
export HOLD_SLACK_MARGIN = 0.2
