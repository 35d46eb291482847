# ginger-peak: build the sequencer for co-simulation, run benches and tests
CONFIG := signoff/ginger_peak.toml
CORNER ?= typical
BENCH ?= chain
BUILD := build
IVERILOG := iverilog -g2012

.PHONY: all rtl chain bench crossed sequencer-test test lock clean

all: chain

rtl: $(BUILD)/chain_logic.spice

# the sequencer and tester as event-driven gates for the channel benches
$(BUILD)/chain_logic.spice: benches/logic_netlist.tcl benches/chain_logic.sv benches/tester.sv rtl/sequencer.sv
	mkdir -p $(BUILD)
	yosys -q -c benches/logic_netlist.tcl

chain: rtl
	signoff sim $(CONFIG) chain --corner $(CORNER)

bench: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# once, outside CI: each block's shortest bench at the crossings that the locked corners leave out
CROSSINGS := slow_hot,fast_cold_low,typical_wcs,typical_bcs
CROSSED_BENCHES := shaping transfer pileup trigger droop power
crossed: rtl
	signoff sim benches/crossed_corners.toml $(CROSSED_BENCHES) --corner $(CROSSINGS) --out $(BUILD)/crossed

sequencer-test:
	mkdir -p $(BUILD)
	$(IVERILOG) -o $(BUILD)/sequencer_test.vvp rtl/sequencer.sv tests/sequencer_test.sv
	vvp -n $(BUILD)/sequencer_test.vvp

test: rtl
	tclsh tests/run_all.tcl

# while developing only: CI compares the lock through signoff run
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf $(BUILD)
