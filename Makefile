PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
BUILD    ?= build

SC_HD         := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
SC_HD_LIB     := $(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SC_HD_SPICE   := $(SC_HD)/spice/sky130_fd_sc_hd.spice
SC_HD_VERILOG := $(SC_HD)/verilog/primitives.v $(SC_HD)/verilog/sky130_fd_sc_hd.v

SEQ_BUILD := $(BUILD)/seq

.PHONY: all seq seq-cosim seq-params seq-routed supply vref pin-levels layout unit test scan crossings process-mc transfer plots check clean

all: seq seq-cosim seq-params seq-routed

# SEQUENCER GATE NETLIST
seq: $(SEQ_BUILD)/seq.spice

# yosys-abc can hang when TMPDIR is a long path.
$(SEQ_BUILD)/seq.json $(SEQ_BUILD)/seq.v &: rtl/seq.sv scripts/seq_synth.tcl
	mkdir -p $(SEQ_BUILD)
	LIBERTY=$(SC_HD_LIB) RTL=rtl/seq.sv BUILD=$(SEQ_BUILD) TMPDIR=/tmp \
		yosys -q -l $(SEQ_BUILD)/yosys.log -c scripts/seq_synth.tcl

$(SEQ_BUILD)/seq.spice: $(SEQ_BUILD)/seq.json scripts/seq_spice.py
	python3 scripts/seq_spice.py $< $(SC_HD_SPICE) $@

# SEQUENCER CO-SIMULATION VIEW
# The whole-circuit bench runs the RTL in Icarus inside ngspice, with kit buffers on every pin.
seq-cosim: $(SEQ_BUILD)/seq_cosim.spice

$(SEQ_BUILD)/seq_cosim.vvp: benches/cosim/seq_cosim.v rtl/seq.sv
	mkdir -p $(SEQ_BUILD)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s seq_cosim -o $@ $^ $(SC_HD_VERILOG)

$(SEQ_BUILD)/seq_cosim.spice: $(SEQ_BUILD)/seq_cosim.vvp scripts/seq_cosim_spice.py
	python3 scripts/seq_cosim_spice.py $< $@

# ROUTED SEQUENCER
# the stock flow's routed netlist, with its clock tree and hold buffers, for the gate-level benches
FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK := $(BUILD)/flow
ROUTED_V  := $(FLOW_WORK)/results/sky130hd/seq/base/6_final.v

seq-routed: $(SEQ_BUILD)/seq_routed.spice

$(ROUTED_V): rtl/seq.sv flow/config.mk flow/constraint.sdc flow/post_cts.tcl flow/tie_padding.tcl
	mkdir -p $(FLOW_WORK)
	FLOW_HOME=$(FLOW_HOME) TMPDIR=/tmp $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath flow/config.mk) \
		WORK_HOME=$(abspath $(FLOW_WORK)) NUM_CORES=2 finish > $(FLOW_WORK)/flow.log 2>&1 \
		|| { tail -40 $(FLOW_WORK)/flow.log; exit 1; }

$(SEQ_BUILD)/seq_routed.spice: $(ROUTED_V) $(SEQ_BUILD)/seq.spice scripts/seq_spice.py
	yosys -q -p "read_liberty -lib $(SC_HD_LIB); read_verilog $(ROUTED_V); hierarchy -top seq; \
		write_json $(SEQ_BUILD)/seq_routed.json"
	python3 scripts/seq_spice.py $(SEQ_BUILD)/seq_routed.json $(SC_HD_SPICE) $@ \
		--source "the routed netlist of rtl/seq.sv" --ports-from $(SEQ_BUILD)/seq.spice

# SEQUENCER LENGTHS
# the wake and slot lengths of rtl/seq.sv, for the benches that count the cycles of a scan
seq-params: $(SEQ_BUILD)/seq_params.spice

$(SEQ_BUILD)/seq_params.spice: scripts/seq_params.sv rtl/seq.sv
	mkdir -p $(SEQ_BUILD)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s seq_params -o $(SEQ_BUILD)/seq_params.vvp $^ $(SC_HD_VERILOG)
	vvp -n $(SEQ_BUILD)/seq_params.vvp > $@.tmp
	grep -q '^\.param seq_wake_cycles=[0-9]* seq_slot_cycles=[0-9]*$$' $@.tmp
	mv $@.tmp $@

# DRAWN CORE
# klayout.db scripts; the GDS stays under build/, the small PNG beside its script is committed
DRAWN := sensor trim_mux test_mux ref_mux ref_ladder trim_ladder comparator
GDS   := $(DRAWN:%=$(BUILD)/gds/%.gds)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: $(GDS)

$(BUILD)/gds/%.gds: layout/%.py
	mkdir -p $(BUILD)/gds
	$(KLAYOUT_PYTHON) $< $@ layout/$*.png

# TESTS AND SIGN-OFF
unit:
	python3 -m pytest -q tests/unit

test: unit

scan: all layout
	signoff sim signoff/tcsr.toml whole --corner typical

# each block's shortest bench at the crossings of the specification's ranges, once, outside CI
CROSSING_CORNERS := slow,fast_hot_low,sf_cold,sf_hot,fs_cold,fs_hot,ss_low_res,ff_high_res
CROSSING_BENCHES := ldo_loop buf_loop slope levels trip sensor_slope trim_mux_tap test_mux_pass

crossings: all layout
	signoff sim runs/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 \
		--out $(BUILD)/signoff/crossings

# DIE-LEVEL PROCESS MONTE CARLO
# 200 dies at typical, every process term drawn at once with mismatch on top; outside CI
process-mc: all layout
	signoff sim runs/process_mc.toml process_mc --corner typical --out $(BUILD)/signoff/process_mc

# TRIP TRANSFER FROM THE MODEL
# the model bench fits each corner, then the model is trimmed and scanned every 0.1 C; outside CI
TRANSFER := $(BUILD)/transfer

transfer: all layout
	signoff sim signoff/tcsr.toml model --corner typical,slow,fast -j 3 --out $(BUILD)/signoff/model_fits
	python3 scripts/model_transfer.py $(BUILD)/signoff/model_fits $(TRANSFER) doc/trip_transfer.md \
		--run "signoff sim on $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- cells rtl benches layout || echo ' with local changes')"

# DATASHEET PLOTS
# needs matplotlib (pip install matplotlib); the drawn cells' pictures come from make layout
plots: transfer
	python3 scripts/plots.py $(BUILD)/signoff/model_fits $(TRANSFER) doc

# DATASHEET RUNS
# supply current in each mode, the trips against VREF and the input levels; outside CI
supply: seq seq-params seq-routed layout
	signoff sim runs/integrator.toml supply --corner typical,slow,fast -j 3 --out $(BUILD)/signoff/supply
	signoff sim runs/integrator.toml supply_routed --corner typical,slow,fast -j 3 --out $(BUILD)/signoff/supply_routed

vref: layout
	signoff sim runs/integrator.toml trip --corner typical,typical_vref_high --samples 0 -j 2 --out $(BUILD)/signoff/vref
	signoff sim runs/integrator.toml trip_vref --corner typical,slow,fast -j 3 --out $(BUILD)/signoff/trip_vref

pin-levels: layout
	signoff sim runs/integrator.toml pin_levels --corner typical,slow,fast --out $(BUILD)/signoff/pin_levels

# every configuration in signoff/ is signed off; the pending list is printed whatever the verdict
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: all layout test
	status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=$$?; \
	done; \
	echo "PENDING (signoff/pending)"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
