# ORFS configuration of the noofuse sequencer on sky130hd

export NOOFUSE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = noofuse_seq
export DESIGN_NICKNAME = noofuse_seq
export PLATFORM = sky130hd

# package first
export VERILOG_FILES = $(NOOFUSE_ROOT)/rtl/noofuse_pkg.sv $(NOOFUSE_ROOT)/rtl/noofuse_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(NOOFUSE_ROOT)/flow/noofuse_seq.sdc

# The slow Liberty is the specification's slow corner (ss, -40 C) 20 mV under its supply, and at
# 1.60 V it is slower than ss_100C_1v60. The fast one is the fastest file within the range.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4

# timing repair after the tree, with the SDC read again
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export NOOFUSE_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(NOOFUSE_ROOT)/flow/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(NOOFUSE_ROOT)/flow/final_timing.tcl
