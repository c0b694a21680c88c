PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
PDK_ROOT ?= /opt/pdk

export DESIGN_NAME = seq
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/seq.sv
export SDC_FILE           = $(PROJECT_DIR)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1

# CORNERS
# The part runs from 1.62 to 1.98 V and 0 to 110 C. The kit's nearest slow view is ss at 1.60 V
# and -40 C, which is slower than its 100 C view because these cells slow down when cold at low
# supply. The nearest fast view is ff at 1.95 V and 100 C.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# TIMING REPAIR
# The port delays count from the built tree, so post-CTS repair runs in post_cts.tcl once the
# SDC has been read again. SDC_FILE is no longer set at that stage, hence SEQ_SDC.
export HOLD_SLACK_MARGIN      = 0.2
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_DIR)/flow/post_cts.tcl
export SEQ_SDC                = $(SDC_FILE)

# Inputs gate the clock ahead of the reference pin, where report_checks -from never ends.
export SKIP_REPORT_METRICS = 1

# TIE CELLS
export PRE_DETAIL_PLACE_TCL = $(PROJECT_DIR)/flow/tie_padding.tcl
export PRE_CTS_TCL          = $(PROJECT_DIR)/flow/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_DIR)/flow/tie_padding.tcl
