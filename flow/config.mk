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

# LEAKAGE (review R38)
# At 1 MHz nothing here needs drive. At ff, 1.98 V, 110 C the flow's port buffers (43
# clkdlybuf4s15_1, 0.83 nA each), its 16x clock buffers and the upsized gates that ABC picked
# leaked about 66 nA of the routed block's 139 nA. The ports stay unbuffered (the analog core's
# selects are short nets beside the block), the clock tree uses clkbuf_1 and clkbuf_2, and the
# logic families below are not used above drive 1 (the kit's cells of those families at drive 2
# and up, from the Liberty).
export DONT_BUFFER_PORTS = 1
export CTS_BUF_LIST      = sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2
UPSIZED = \
	a211oi_2 a211oi_4 a21o_2 a21o_4 a21oi_2 a21oi_4 a22oi_2 a22oi_4 \
	and2_2 and2_4 and3_2 and3_4 and4_2 and4_4 buf_12 buf_16 \
	buf_2 buf_4 buf_6 buf_8 bufinv_16 bufinv_8 clkbuf_16 clkbuf_4 \
	clkbuf_8 clkinv_16 clkinv_2 clkinv_4 clkinv_8 inv_12 inv_16 inv_2 \
	inv_4 inv_6 inv_8 mux2_2 mux2_4 mux2_8 mux2i_2 mux2i_4 \
	nand2_2 nand2_4 nand2_8 nand2b_2 nand2b_4 nand3_2 nand3_4 nand4_2 \
	nand4_4 nor2_2 nor2_4 nor2_8 nor2b_2 nor2b_4 nor3_2 nor3_4 \
	nor4_2 nor4_4 o211ai_2 o211ai_4 o21a_2 o21a_4 o21ai_2 o21ai_4 \
	o22ai_2 o22ai_4 or2_2 or2_4 or3_2 or3_4 or4_2 or4_4 \
	xnor2_2 xnor2_4 xor2_2 xor2_4
export DONT_USE_CELLS = $(addprefix sky130_fd_sc_hd__,$(UPSIZED))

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
