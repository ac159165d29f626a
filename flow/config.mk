# hasten_ctrl on sky130hd, for the stock OpenROAD flow in $(FLOW_HOME)
HASTEN_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = hasten_ctrl
export DESIGN_NICKNAME = hasten_ctrl
export PLATFORM        = sky130hd

# sources, without the d_cosim wrapper
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(filter-out %/hasten_ctrl_cosim.sv,$(sort $(wildcard $(HASTEN_ROOT)/rtl/*.sv)))
export SDC_FILE      = $(HASTEN_ROOT)/flow/hasten_ctrl.sdc

# The SDC's first period is taken as picoseconds unless this is set.
export ABC_CLOCK_PERIOD_IN_PS = 8000

# Yosys's own abc pass is kept ahead of the flow's: it leaves the loop filter shallower.
export SYNTH_ARGS =

# The kit's ripple adders of half and full adder cells are far too slow at ss for the half-cycle
# paths of the loop filter, so abc maps the adders too.
export ADDER_MAP_FILE =

# timing corners: ss at 100 C and 1.60 V, ff at -40 C and 1.95 V
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and repair
export CORE_UTILIZATION  = 40
export TNS_END_PERCENT   = 100
export HOLD_SLACK_MARGIN = 0.1

# unrouted nets and the slack of each corner, written after the final report
export POST_FINAL_REPORT_TCL = $(HASTEN_ROOT)/flow/final_checks.tcl

export NUM_CORES ?= $(shell nproc)
export TMPDIR = /tmp
