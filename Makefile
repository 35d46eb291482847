# ginger-peak: build the sequencer for co-simulation, run benches and tests
CONFIG := signoff/ginger_peak.toml
CORNER ?= typical
BENCH ?= chain
BUILD := build
IVERILOG := iverilog -g2012

.PHONY: all rtl chain bench noise-breakdown sequencer-test test lock clean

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

# per-device noise table at the shaper output, CORNER=typical|slow_cold|fast_hot
noise-breakdown:
	signoff sim $(CONFIG) noise_breakdown --corner $(CORNER) -j 1
	@cat $(BUILD)/signoff/ginger_peak.sim.noise_breakdown/spec/noise_breakdown/$(CORNER)/post.log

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
