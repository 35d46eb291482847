# ginger-peak

ginger-peak is a one-channel readout for a CdZnTe pixel of a photon-counting SPECT chip, on IHP SG13G2 with
sg13_hv devices. It takes electron charge from 1 to 30 fC from the pixel anode and delivers a held peak at
20 mV/fC. Two DC-coupled peak-detect-and-hold cells are used in turn, so while one holds a peak for readout
the other already tracks the baseline, and an event that arrives during readout is not lost. The channel works
from 2.7 to 3.6 V (analog) and 1.08 to 1.32 V (logic), from -20 to 85 C.

```
 inject --Cinj--+
                |
 detector ----> CSA ------> shaper (CR-RC, RC) ------> peak detector ------> output buffer --> out
 (bench model)  (Cf, Krummenacher,                     (cell A, cell B,   |                  +--> atest
                 reset, fast mode)                      buffered mux)     |
                 |  ^                                       ^             |
                 |  +-- return while over                   |             |
                 +--> trigger comparator (fast CR-RC) --> sequencer (vddd): valid, read_cell,
                 +--> overload comparator -------------->   pileup, overload, lost
```

## Blocks

Each block is one hand-written SPICE subcircuit in design/, and ginger_peak.spice only wires them.

| cell | what it holds |
|---|---|
| bias | mirrors of the 10 uA master current into one current for each block, the CSA reference vref (0.33 V at typical), and the overload comparator's trip and release taps on a string of vref's resistor |
| csa | NMOS-input folded cascode (input device 400u/1u) with its PMOS cascode gate referred to vdda and a follower inside the loop, Cf = 100 fF, Cinj = 50 fF, bias lines filtered at 20 us or less and bypassed in fast mode, Krummenacher leakage network with its integrator, reset switch and fast-settle mode, and a 4 nA return into the input that acts only while the overload comparator is high |
| shaper | stage 1 Rd and Cd into R1 parallel C1 (gain 3), stage 2 R2 into R3 parallel C3, 4u/4u amplifier loads, and a 2-bit peaking trim (ptrim0, ptrim1) that switches 4% and 8% shares of Cd, C1 and C3 at the amplifiers' virtual grounds |
| trigger_comparator | fast CR-RC stage (0.08 us, gain 6) on the CSA output with 4u/8u mirror loads and a short output device, comparator with 1u/4u loads and hysteresis of 1.45 to 1.76 mV, output on vddd |
| overload_comparator | slow comparator on the CSA output whose reference switches between the trip tap (the CSA above its linear range) and the release tap (well back inside it), outputs on vddd for the sequencer and on vdda for the CSA's return |
| peak_detector | two hold_cell instances (OTA, one-way charging device with a tail cut, 2 pF hold capacitor, guarded hold switch, bleed, read buffer), mux of the buffered outputs, level shifters; drawn in layout/peak_detector.tcl |
| output_buffer | PMOS source follower with its n-well on its source, and the atest switch |
| level_shifter | vddd to vdda shifter used by csa, shaper, peak_detector and output_buffer |

rtl/sequencer.sv is the sequencer (10 MHz). It holds the CSA in reset and fast mode after rst_n, steers
events to the cells in turn, shows the oldest held cell, and marks each held level that may be wrong
(pileup, overload, lost).

## Ports

| port | dir | use |
|---|---|---|
| in | in | pixel anode |
| inject | in | tester step into Cinj |
| ibias | in | 10 uA master bias current |
| vbl | in | shaper and hold baseline, 0.70 V |
| vth | in | trigger threshold, 11 mV under vbl for 0.5 fC |
| out, atest | out | held level, and its copy on the test pad while atest_en is high |
| trigger | out | fast stage over threshold (vddd logic) |
| over | out | CSA output above its linear range, from its trip until its release (vddd logic) |
| sample_a, sample_b, bleed_a, bleed_b, select_b, atest_en, csa_reset, csa_fast | in | controls from the sequencer (vddd logic) |
| ptrim0, ptrim1 | in | static peaking-time trim (vddd logic), set once at test at 27 C; code 1 centres the typical corner |
| vdda, vddd, vss | supply | 2.7 to 3.6 V, 1.08 to 1.32 V, ground |

## Results

The table is written by doc/datasheet/generate.py (`make datasheet`) from the spec/values.csv of one
`signoff run` on each configuration, and doc/datasheet.rst carries the same table with the plots. min and
max are taken over the corners and samples that each row asks for. The source column tells where a figure
comes from. The channel's benches simulate the extracted peak detector with the other blocks as schematics
(signoff's own table calls them schematic, because most blocks are). The stability bench breaks loops in
copies of the schematic subcircuits, so hold_stability is on the schematic hold cell. gain_typical,
gain_corners and nonlinearity are measured on cell A, because the transfer bench holds every charge there.
baseline_shift compares the settled baselines at 10 pA and 5 nA, not a step between them. The sequencer's
rows come from the RTL, alone or around the model, and the flow rows from the routed layout. Rows marked
pending stand in signoff/pending with their reasons.

<!-- generated results: written by doc/datasheet/generate.py from a sign-off run, do not edit -->

These figures come from run 583703b, the clean-clone CI run on 8 cores, which is `signoff run signoff/ginger_peak.toml` and `signoff run signoff/peak_detector.toml`, with the noise breakdown from `make noise-breakdown CORNER=typical`.

| row | limit | unit | typical | min to max | source | status |
|---|---|---|---|---|---|---|
| function_typical, typical only | at least 4 |  | 4 | 4 | schematic, extracted peak detector | met |
| function_corners | at least 4 |  | 4 | 4 | schematic, extracted peak detector | met |
| gain_typical, typical only | 19 to 21 | mV/fC | 20.28 | 20.28 | schematic, extracted peak detector | met |
| gain_corners | 17 to 23 | mV/fC | 20.28 | 18.51 to 22.47 | schematic, extracted peak detector | met |
| nonlinearity | at most 1 | % | 0.1307 | 0.0446 to 0.208 | schematic, extracted peak detector | met |
| peaking_time | 0.8 to 1.2 | us | 0.9947 | 0.8904 to 1.137 | schematic, extracted peak detector | met |
| enc | at most 250 | e- | 170.8 | 170.5 to 175 | schematic, extracted peak detector | met |
| enc_stretch | at most 150 | e- | 170.8 | 170.5 to 175 | schematic, extracted peak detector | stretch, unmet |
| droop, 85 C | at most 2 | mV | 0.048 | 0.012 to 0.104 | schematic, extracted peak detector | met |
| pileup | at most 2 | % | 0.2642 | 0.07783 to 0.3002 | schematic, extracted peak detector | met |
| cell_match, 16 mismatch samples at typical | at most 8 | mV | 1.261 | 0.132 to 3.355 | schematic, extracted peak detector | met |
| power, typical only | at most 2.5 | mW | 2.38 | 2.38 | schematic, extracted peak detector | met |
| baseline_shift | at most 5 | mV | 0 | 0 | schematic, extracted peak detector | stretch, met |
| csa_stability | at least 45 | deg | 78.64 | 77.12 to 80.32 | schematic | met |
| shaper_stability | at least 45 | deg | 53.64 | 51.56 to 55.46 | schematic | met |
| hold_stability | at least 45 | deg | 71.1 | 70.25 to 71.1 | schematic | met |
| leakage_loop_stability | at least 45 | deg | 78.11 | 69.6 to 80.18 | schematic | met |
| startup | at most 1000 | us | 54.11 | 54.11 to 71.34 | schematic, extracted peak detector | met |
| model_agreement, typical only | at most 2 | % | 0.622 | 0.622 | model | met |
| sequencer_bench, typical only | at most 0 |  | 0 | 0 | RTL and model | met |
| sequencer_reset, typical only | at most 0 |  | 0 | 0 | RTL | met |
| flow_violations, typical only | at most 0 |  | 0 | 0 | routed layout | met |
| flow_setup_slack, typical only | at least 0 | ns | 58.91 | 58.91 | routed layout | met |
| flow_hold_slack, typical only | at least 0 | ns | 0.1148 | 0.1148 | routed layout | met |
| flags_overload | at most 0 |  | 0 | 0 | schematic, extracted peak detector | met |
| overload_recovery | at most 100 | us | 40 | 40 | schematic, extracted peak detector | stretch, met |
| flags_spacing | at most 0 |  | 0 | 0 | schematic, extracted peak detector | met |
| recover_settle | at most 2.15 | us | 1.808 | 1.211 to 1.808 | extracted | met |
| trigger_noise_1fc | at most 0 |  | 0 | 0 | schematic, extracted peak detector | met |
| trigger_noise_near_threshold | at most 0 |  | 6 | 5 to 6 | schematic, extracted peak detector | unmet |
| trigger_one_fc, 16 mismatch samples at typical | at most 0 |  | 0 | 0 | schematic, extracted peak detector | met |
| second_event_pileup, typical only | at least 1 |  | 1 | 1 | schematic, extracted peak detector | met |
| second_event_other_cell, typical only | exactly 3 |  | 3 | 3 | schematic, extracted peak detector | met |
| release_lost, typical only | at least 1 |  | 1 | 1 | schematic, extracted peak detector | met |
| release_no_stale, typical only | exactly 2 |  | 2 | 2 | schematic, extracted peak detector | met |
| piled_event | at most 2 | % | 0.4427 | 0.4427 to 0.5748 | schematic, extracted peak detector | met |
| csa_headroom | at least 150 | mV | 171.4 | 152.1 to 181.8 | schematic, extracted peak detector | met |
| trigger_one_edge | exactly 1 |  | 1 | 1 | schematic, extracted peak detector | met |
| trigger_release | at most 0.9 | us | 0.5734 | 0.4501 to 0.6928 | schematic, extracted peak detector | met |
| trigger_hysteresis | at most 2 | mV | 1.656 | 1.449 to 1.758 | schematic, extracted peak detector | met |
| trigger_stability | at least 45 | deg | 72.76 | 72.24 to 73.53 | schematic | met |
| test_mode_gain | 17 to 23 | mV/fC | 20.66 | 20.64 to 20.7 | schematic, extracted peak detector | met |
| test_mode_cell_a | at most 0 |  | 0 | 0 | schematic, extracted peak detector | met |
| test_mode_atest | at most 1 | mV | 0 | 0 to 0.0001 | schematic, extracted peak detector | met |
| sequencer_directed, typical only | at most 0 |  | 0 | 0 | RTL | met |
| model_gain, typical only | 19 to 21 | mV/fC | 20.26 | 20.26 | model | met |
| droop (block alone), 85 C | at most 2 | mV | 0.058 | 0.058 to 0.06 | extracted | met |

<!-- end of generated results -->

<!-- generated details: written by doc/datasheet/generate.py from a sign-off run, do not edit -->

For 2, 30, 15 and 10 fC the chain bench read 42.1, 610.1, 304.4 and 202.0 mV at typical; 39.1, 557.2, 279.7 and 184.7 mV at slow_cold; 45.0, 675.3, 336.6 and 223.8 mV at fast_hot above the baseline. The shaping bench chose trim code 1 at typical, 0 at slow_cold and 3 at fast_hot. Both come from run 583703b, the clean-clone CI run on 8 cores.

<!-- end of generated details -->

CI's `.ci/run` on a clean clone of commit 583703b, beside the locked files as in CI, ended with 13 passed
and 0 failed. Both configurations passed their lock check. The channel's configuration ended SIGNOFF OPEN:
its spec step passed 42 of 43 items, and the one that failed, trigger_noise_near_threshold, stands in
signoff/pending. The peak detector's ended SIGNOFF PASS. Every planted fault was caught (4 of 4 in the
channel, 1 of 1 in the peak detector). Its table and details are the ones above, and equal those of the
clean-clone run of commit acb5628.

That run took 36 minutes on this machine's 8 cores: 31 for the channel's spec step, 4.5 for its faults, 1
for the peak detector and seconds for the own tests. It does not meet the 30 minutes that CI aims at. Its
140 simulation runs used 255 core-minutes (each run from its command file to its log's last write), over
the budget of 180. On 2 cores that is more than 120 minutes of simulation, so CI would not pass there within
120 minutes (an estimate, CI was not run on 2 cores). The longest run, spacing at slow_cold, took
15.2 minutes, over the budget of 8. The largest shares, in core-minutes over all corners and samples, went
to spacing (28.7), overload (23.1), startup (20.5), match (20.4), trigger (18.5) and the channel's planted
faults (19.7 in all).

Each figure is held against each corner's own run: typical (tt, 3.3 V, 27 C), slow_cold (ss, 2.7 V, -20 C,
passives wcs) and fast_hot (ff, 3.6 V, 85 C, passives bcs). The noise figure is an estimate from .noise at
the shaper output, broken down by device in doc/noise.rst. The crossings of process, supply, temperature and passives that the locked
corners leave out were run once outside CI (`make crossed`), and doc/crossed_corners.rst records them.

## Layout

layout/peak_detector.tcl draws the whole peak detector in Magic from the kit's device generators, with its
wires placed by the script: cell B, and cell A as its mirror image about the centre line, each 2 pF hold
capacitor outboard of its cell, interdigitated input pairs and mirror loads with end dummies, the hold node
on one Metal3 track under a Metal5 plate on the guard net, and the level shifters and read mux on the
centre line. `make layout` writes build/layout/peak_detector.gds (457.6 by 80.1 um, 36646 um2), and
`make layout-png` draws doc/peak_detector_layout.png. signoff/peak_detector.toml judges the block alone
(DRC, LVS and droop at 85 C with a shaper-like input and the output buffer's follower as load).

![peak detector layout](doc/peak_detector_layout.png)

## Model

model/ holds a real-number SystemVerilog model of the channel, one module a block with the ports of the
analog cell (the detector current in nA and the inject pin's voltage in place of the analog inputs). It runs
on its own 5 ns step in Icarus.

| block | equations | fitted at typical in run 399e7f4 |
|---|---|---|
| csa_model | each charge Q steps the excursion by Q/Cf; the Krummenacher return is dx/dt = -S tanh(x / (S tau)), so small steps decay with tau and large ones at the constant slew S = Is/Cf; a ceiling; csa_reset clamps, csa_fast speeds the return 100 times | 9.80 mV/fC, tau 88.9 us, S 0.72 mV/us (Is near 72 pA), ceiling 1.60 V above the baseline |
| shaper_model | CR, then RC with gain g, then RC, one time constant; output about vbl | g 7.65, 495.5 ns |
| trigger_model | inverting CR-RC of gain k on the CSA output, comparator against vth with a release level and a delay | k 6.0, 100.6 ns, delay 39 ns |
| hold_cell_model | track (first-order lag, falling at the 1 V/us bleed), peak (rise only, with a peak-mode gain), hold (pedestal at the falling edge of sample, then droop) | lag 46 ns, gain 1.0156, offset -2.3 mV |
| output_buffer_model | out = a held + b; atest = out while atest_en | a 0.9955, b 0.696 V |
| overload_comparator_model | over rises a delay after the excursion passes the trip level and falls a delay after it passes the release level; while over is high the CSA returns at an extra slope | trip +0.672 V, release +0.359 V, delay 118 ns, return 38.3 mV/us (on the working tree over b6fe976, as doc/model_records.rst names) |

The model bench (benches/model.tcl, the bench `model`) makes its own block simulations at the corner being
judged, with the extracted peak detector: the channel's front end with 3, 30 and 150 fC and a 6 nA ramp
into the input for the CSA, shaper, trigger and overload comparator, and the peak detector with the output buffer driven through 1 kohm by a ramp and a
shaped pulse, with the pedestal read once the read buffer has settled. It fits the parameters from them, runs the model, simulates the transistor channel for
20 fC with the transfer bench's controls, and prints agreement_pct and the model's own gain. No parameter
comes from the 20 fC channel run. The model's trigger release level holds the comparator's slower release
as well as its hysteresis, so the hysteresis row and bench, not the model, judge the comparator. The
model's defaults are the typical fit, and the sequencer bench uses them. In the clean-clone run of commit
583703b the model bench printed agreement_pct = 0.622 and gain_mv_per_fc = 20.264 at typical.

## Sequencer

rtl/sequencer.sv runs on vddd at 10 MHz. After rst_n rises it holds csa_reset for 10 us and csa_fast for
50 us, and takes events from 250 us. rst_n must stay low until at least 10 us after vdda and vddd are up, as
in the startup bench. Released 1 us after a 1 us supply ramp, the channel fails to start at slow_cold: the
CSA does not settle, and events are read flagged or on a moved baseline. A trigger edge puts the active cell
into peak mode, and 20 cycles later (2.3 us after the charge) it holds, valid rises and the other cell
becomes active. The mux shows the oldest held cell, and a read_done of two cycles or more returns it to
tracking for 25 cycles. The trigger, the overload comparator's output and read_done each pass a two-flop
synchroniser. With test_mode set while rst_n is low, only cell A is used and atest follows out (Test mode
below).

- tests/sequencer_test.sv is the directed Icarus test of the logic alone (`make sequencer-test`): each flag
  window on both sides of its boundary, reads around an edge, test mode, overload cases, and the reset test
  that fails on any unknown output. The row sequencer_directed reads its failures.
- benches/sequencer_bench.sv is the self-checking bench around the channel model (`make sequencer-bench`).
  It predicts every outcome (which cell takes each event, whether it is piled, overloaded or lost, and when
  each read happens) from the event times and the timing constants alone, never from the sequencer's
  outputs, so it fails on a flag raised without cause as well as on one missed. An unflagged readout must
  lie within 12 mV (2% of 600 mV) of its isolated level. It runs the design-review sequences, test mode,
  resets during a peak and a hold, stray read_done pulses, overloads, and seeded random streams that cross
  every window with unequal charges.
- flow/ takes the sequencer through the kit's stock OpenROAD flow (`make flow`, or the bench `flow`): slow
  and fast corners, a 5 % derate in the SDC, and the clock-tree and track settings of flow/config.mk and
  flow/tracks.tcl. The track pitches are the project's choice for routing time, and flow/tracks.tcl says
  what the kit's own pitches gave. The flow's outputs stay in build/flow.

## Event flags

The channel never shows a level that may be wrong without a flag. This holds at a steady detector leakage. A
step of the leakage from 10 pA to 5 nA fails it: the step itself can be held as an event, and until the
compensation has followed, levels are read on a moved baseline without a flag, or events give no edge and
are not counted as lost. pileup and overload belong to the cell that holds the level, are shown while that
cell is on the mux, and clear when it is read. lost covers the events since the last read. The windows are
parameters of rtl/sequencer.sv, counted in 100 ns clock cycles from the synchronised trigger edge, which
comes 0.25 to 0.35 us after the charge.

| flag | meaning | set when |
|---|---|---|
| pileup | the level shown may carry another event's charge | an edge falls in the cell's peak window (PEAK_CYCLES, 20); an edge comes within HOLD_GUARD_CYCLES (5) after the cell went to hold, because the new pulse may already have raised it; the cell takes an event whose edge came within QUIET_CYCLES (40, 4 us) of the previous edge, because the new pulse rides the tail of the last |
| overload | the level shown was taken while the CSA was beyond its linear range, or while its return path acted | the overload comparator was high, or fell less than OVER_TAIL_CYCLES (100, 10 us) before, in any cycle from the cell's edge to its hold |
| lost | an event since the last read found no cell able to take it | an edge finds both cells holding, or the free cell within RECOVER_CYCLES (25, 2.5 us) of its release, while it bleeds back to the baseline |

out, pileup and overload are final 0.5 us (HOLD_GUARD_CYCLES) after valid rises, and after read_cell
changes, so they are sampled no sooner. Sampled as valid rises, pileup can still be low for a level that
carries the next pulse.

Two events closer than the trigger's resolving time give one edge and are read as one event, with no flag.
That merge window is the time the first pulse keeps the trigger high: under 0.9 us after 30 fC (the
trigger_release row), less for smaller events.

With Poisson arrivals of 4.8 fC events, 90 % are read alone and unflagged up to 14.8 kcps, and from one
to five times that rate no event is read wrong without a flag or lost without lost (`make model-rate` on
the model's typical fit, doc/model_records.rst). While the overload return acts, the trigger's fast stage
sits about 23 mV further from its threshold, so events under about 1.7 fC give no edge then (on the model)
and are neither read nor counted as lost.

## Test mode

test_mode is set while rst_n is low. Raised later, after an odd number of held events, the first event in
test mode is held in cell B. With test_mode set, a tester steps the inject pin down by 20 mV for each
femtocoulomb, and the step reaches the input through the on-chip 50 fF Cinj. The bench
benches/test_mode.spice runs the whole channel on transistors with the sequencer in the loop, with steps of
2, 15 and 30 fC 20 us apart, and benches/test_mode.py derives the gain and linearity from the three readouts
at out and checks that atest follows out and that only cell A is read. `make test-mode CORNER=typical` runs
it and prints both.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine, which runs every bench at the
corners and with the mismatch seeds that the specification sets and holds each figure to its limit. Only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list
signoff/pending, which also lists the parts not built yet.

## Build and test

```
make          # builds the logic netlist and the layout, and runs the chain bench at the typical corner
make test     # the own tests, then signoff run on each configuration in signoff/
```

`make` prints the chain's four readouts as readout_1_mv to readout_4_mv. `make bench BENCH=noise
CORNER=slow_cold` runs one bench at one corner. The benches are plain ngspice decks in benches/, around the
fixture in benches/fixture.spice (supplies, references, the detector model, the trim pins and the pad
loads). Outside CI, `make crossed` runs each block's shortest bench at the crossed corners, `make
noise-breakdown CORNER=typical` prints the per-device noise table, and `make model-transfer`, `make
model-pairs`, `make model-recovery` and `make model-rate` make the long records on the model that
doc/model_records.rst keeps.

`make datasheet RUN=build/signoff/ginger_peak RUN_NAME="..."` writes the results table above, the tables of
doc/datasheet.rst and its plots from a finished `signoff run` on each configuration (BLOCK_RUN defaults to
build/signoff/peak_detector) and from `make noise-breakdown CORNER=typical`. It installs matplotlib into a
virtual environment under build/ on first use, and stops with a message when a figure, corner or waveform
is missing from the run.

The benches with the sequencer in the loop run its synthesised gates on XSPICE's event-driven primitives,
and `make rtl` writes that netlist with Yosys from the same RTL. Only the startup bench runs the chip's own
start-up (build/chain_logic.spice). The others start from the channel's settled operating point with the
CSA's csa_reset and csa_fast pins held low, and run build/settled_logic.spice, the same sequencer with
start-up windows of a few cycles, through benches/settled_start.spice. Their first event comes 10 us after
the start in place of 260 us, so the chain bench simulates 46 us in place of 296 us. Co-simulating the RTL in Icarus through
ngspice's d_cosim was tried first: it forced a timepoint at every clock edge, ran at about 25 s for each
microsecond of the channel and reported time reversal after rejected steps (doc/failures.rst).

The tools come with the machine: ngspice 45, Yosys with read_slang, Icarus Verilog, Magic, Netgen, KLayout,
Tcl 8.6 and signoff, with the IHP SG13G2 kit under $PDK_ROOT. .ci/run installs make and Tcl when they are
missing and stops if another tool is missing.
