# renflo_trim in the stock flow, sky130hd
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = renflo_trim
export DESIGN_NICKNAME = renflo_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)../rtl/renflo_trim.sv
export SDC_FILE = $(FLOW_DIR)renflo_trim.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow unsets SDC_FILE before clock tree synthesis; the hooks read this copy.
export TRIM_SDC_FILE = $(SDC_FILE)

# slow at 1.60 V and 100 C, fast at 1.95 V and -40 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60
export HOLD_SLACK_MARGIN = 0.1

# Timing is repaired after the tree in our own hook, against port budgets that
# follow the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)hooks/post_cts.tcl

# conb_1 padding before every legalisation
export PRE_RESIZE_TCL = $(FLOW_DIR)hooks/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)hooks/padding.tcl
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)hooks/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)hooks/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)hooks/padding.tcl
export PRE_FILLCELL_TCL = $(FLOW_DIR)hooks/padding.tcl

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)hooks/final_report.tcl
