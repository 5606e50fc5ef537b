# trim_search on sky130hd through the stock OpenROAD flow, from flow/run.py
TRIM_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
TRIM_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trim_search
export DESIGN_NICKNAME = trim_search
export PLATFORM = sky130hd

export VERILOG_FILES = $(TRIM_FLOW)/../rtl/trim_search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TRIM_FLOW)/trim_search.sdc

# the flow repairs both corners, not only the platform's typical one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(TRIM_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(TRIM_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Timing is repaired after the tree in post_cts.tcl, which sources the SDC again so that
# the input delays see the built tree. SDC_FILE is unset by then, hence a name of our own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TRIM_FLOW)/post_cts.tcl
export TRIM_SEARCH_SDC = $(TRIM_FLOW)/trim_search.sdc

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
