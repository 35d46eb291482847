# ginger-peak: build the logic netlist and the layout, run benches and tests
CONFIG := signoff/ginger_peak.toml
CORNER ?= typical
BENCH ?= chain
BUILD := build
IVERILOG := iverilog -g2012
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all rtl layout chain bench crossed noise-breakdown test-mode sequencer-test sequencer-bench model-transfer model-pairs model-recovery model-rate flow test layout-png datasheet lock clean

all: chain

rtl: $(BUILD)/chain_logic.spice $(BUILD)/settled_logic.spice

# the sequencer and tester as event-driven gates for the channel benches
$(BUILD)/chain_logic.spice $(BUILD)/settled_logic.spice &: benches/logic_netlist.tcl benches/chain_logic.sv benches/tester.sv rtl/sequencer.sv
	mkdir -p $(BUILD)
	yosys -q -c benches/logic_netlist.tcl

chain: rtl layout
	signoff sim $(CONFIG) chain --corner $(CORNER)

bench: rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# once, outside CI: each block's shortest bench at the crossings that the locked corners leave out
CROSSINGS := slow_hot,fast_cold_low,typical_wcs,typical_bcs
CROSSED_BENCHES := shaping transfer pileup trigger droop power
crossed: rtl layout
	signoff sim benches/crossed_corners.toml $(CROSSED_BENCHES) --corner $(CROSSINGS) --out $(BUILD)/crossed

# per-device noise table at the shaper output, CORNER=typical|slow_cold|fast_hot
noise-breakdown: rtl layout
	signoff sim $(CONFIG) noise_breakdown --corner $(CORNER) -j 1
	@cat $(BUILD)/signoff/ginger_peak.sim.noise_breakdown/spec/noise_breakdown/$(CORNER)/post.log

# test mode on transistors: three tester steps through Cinj, gain and linearity by benches/test_mode.py
test-mode: rtl layout
	signoff sim $(CONFIG) test_mode --corner $(CORNER) --out $(BUILD)/test_mode
	@cat $(BUILD)/test_mode/spec/test_mode/$(CORNER)/post.log

# SEQUENCER_TEST_FLAGS=+figures prints the counts and leaves the exit status at 0, for the bench sequencer
sequencer-test:
	mkdir -p $(BUILD)
	$(IVERILOG) -o $(BUILD)/sequencer_test.vvp rtl/sequencer.sv tests/sequencer_test.sv
	vvp -n $(BUILD)/sequencer_test.vvp $(SEQUENCER_TEST_FLAGS)

# the sequencer and its tester around the channel model: directed cases and seeded random streams
sequencer-bench:
	mkdir -p $(BUILD)
	$(IVERILOG) -o $(BUILD)/sequencer_bench.vvp model/*.sv rtl/sequencer.sv benches/sequencer_bench.sv
	vvp -n $(BUILD)/sequencer_bench.vvp

# long records on the model, outside CI: the transfer at the three corners' fitted parameters, pairs of
# events against their spacing, the recovery after 100 fC, and Poisson streams through the sequencer
MODEL_RUN := $(BUILD)/model_corners
# The run prints model_gain, a typical row, as missed at the other corners and then exits 1, so its status
# is not taken. The records script fails when a corner left no parameters.
model-transfer: rtl layout
	-signoff sim $(CONFIG) model --corner typical,slow_cold,fast_hot -j 3 --out $(MODEL_RUN)
	tclsh benches/model_records.tcl transfer $(MODEL_RUN)

model-pairs:
	tclsh benches/model_records.tcl pairs

model-recovery:
	tclsh benches/model_records.tcl recovery

model-rate:
	tclsh benches/model_records.tcl rate

# the sequencer through the stock OpenROAD flow, from scratch into build/flow
flow:
	tclsh flow/run.tcl

test: rtl layout
	tclsh tests/run_all.tcl

# the drawn peak detector, whose GDS is built and never committed
layout: $(BUILD)/layout/peak_detector.gds

$(BUILD)/layout/peak_detector.gds: layout/peak_detector.tcl
	mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/peak_detector.tcl $(BUILD)/layout > $(BUILD)/layout/magic.log 2>&1
	test -s $@

# the layout plot for the documents
layout-png: layout
	$(PYTHON_EXE) layout/plot.py $(BUILD)/layout/peak_detector.gds doc/peak_detector_layout.png

# datasheet and README tables and plots from a sign-off run
# make datasheet RUN=build/signoff/ginger_peak RUN_NAME="commit abc1234"
RUN ?= $(BUILD)/signoff/ginger_peak
BLOCK_RUN ?= $(BUILD)/signoff/peak_detector
NOISE_RUN ?= $(BUILD)/signoff/ginger_peak.sim.noise_breakdown
RUN_NAME ?=
VENV := $(BUILD)/venv

# matplotlib is not on the machine, so it goes into a virtual environment of its own
$(VENV)/matplotlib.stamp:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install matplotlib
	touch $@

datasheet: $(VENV)/matplotlib.stamp
	@test -n "$(RUN_NAME)" || { echo "make datasheet needs RUN_NAME, the run's name or commit" >&2; exit 1; }
	$(VENV)/bin/python doc/datasheet/generate.py $(RUN) --block-run $(BLOCK_RUN) --noise-run $(NOISE_RUN) --run-name "$(RUN_NAME)"

# while developing only: CI compares the lock through signoff run
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf $(BUILD)
