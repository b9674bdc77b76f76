export DESIGN_NAME = weat_ctrl
export PLATFORM    = sky130hd

WEAT_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
WEAT_ROOT := $(abspath $(WEAT_FLOW_DIR)/..)
WEAT_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# synthesis
export VERILOG_FILES = $(WEAT_ROOT)/rtl/weat_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -nofsm
export SDC_FILE = $(WEAT_FLOW_DIR)/weat_ctrl.sdc

# the flow unsets SDC_FILE after synthesis, so the constraints travel under a name of their own
export WEAT_SDC = $(WEAT_FLOW_DIR)/weat_ctrl.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WEAT_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(WEAT_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# port budgets follow the built tree, so timing is repaired after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(WEAT_FLOW_DIR)/post_cts.tcl

# padding for the tie cell
export PRE_DETAIL_PLACE_TCL = $(WEAT_FLOW_DIR)/tie_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(WEAT_FLOW_DIR)/tie_padding.tcl
export PRE_CTS_TCL = $(WEAT_FLOW_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(WEAT_FLOW_DIR)/tie_padding.tcl

# the flow scrapes the period from the SDC text, which holds a variable there, so it is given in ps
export ABC_CLOCK_PERIOD_IN_PS = 500000
export ABC_AREA = 1
