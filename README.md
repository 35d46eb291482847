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
                 |                                          ^             |
                 +--> trigger comparator (fast CR-RC) --> sequencer (vddd) 
```

## Blocks

Each block is one hand-written SPICE subcircuit in design/, and ginger_peak.spice only wires them.

| cell | what it holds |
|---|---|
| bias | mirrors of the 10 uA master current into one 10 uA current for each block, and the CSA reference vref (0.33 V at typical) |
| csa | NMOS-input folded cascode (input device 400u/1u) with its PMOS cascode gate referred to vdda and a follower inside the loop, Cf = 100 fF, Cinj = 50 fF, bias lines filtered at 20 us or less and bypassed in fast mode, Krummenacher leakage network with its integrator, reset switch and fast-settle mode |
| shaper | stage 1 Rd and Cd into R1 parallel C1 (gain 3), stage 2 R2 into R3 parallel C3, 4u/4u amplifier loads, and a 2-bit peaking trim (ptrim0, ptrim1) that switches 4% and 8% shares of Cd, C1 and C3 at the amplifiers' virtual grounds |
| trigger_comparator | fast CR-RC stage (0.08 us, gain 6) on the CSA output with 4u/8u mirror loads and a short output device, comparator with 1u/4u loads and hysteresis of 1.45 to 1.76 mV, output on vddd |
| peak_detector | two hold_cell instances (OTA, one-way charging device with a tail cut, 2 pF hold capacitor, guarded hold switch, bleed, read buffer), mux of the buffered outputs, level shifters; drawn in layout/peak_detector.tcl |
| output_buffer | PMOS source follower with its n-well on its source, and the atest switch |
| level_shifter | vddd to vdda shifter used by csa, shaper, peak_detector and output_buffer |

rtl/sequencer.sv is the sequencer (10 MHz). It holds the CSA in reset and fast mode after rst_n, steers
events to the cells in turn, shows the oldest held cell, and sets pileup and lost.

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
| sample_a, sample_b, bleed_a, bleed_b, select_b, atest_en, csa_reset, csa_fast | in | controls from the sequencer (vddd logic) |
| ptrim0, ptrim1 | in | static peaking-time trim (vddd logic), set once at test at 27 C; code 1 centres the typical corner |
| vdda, vddd, vss | supply | 2.7 to 3.6 V, 1.08 to 1.32 V, ground |

## Results

All figures are from the schematic and come from `signoff run signoff/ginger_peak.toml` in CI's `.ci/run` on a
clean clone of commit d7bd35c (2026-12-20), which ended SIGNOFF OPEN. Rows marked pending stand in
signoff/pending with their reasons.

| row | limit | typical | worst over the corners | status |
|---|---|---|---|---|
| function_typical (events read) | at least 4 | 4 | | met |
| function_corners | at least 4 | 4 | no operating point at slow_cold | pending |
| gain_typical | 19 to 21 mV/fC | 20.18 | | met |
| gain_corners | 17 to 23 mV/fC | 20.18 | 13.91 (slow_cold) | pending |
| nonlinearity | at most 1 % | 0.030 | 3.30 (slow_cold) | pending |
| peaking_time | 0.8 to 1.2 us | 0.988 | 0.819 (fast_hot), 1.177 (slow_cold) | met |
| enc | at most 250 e- | 238.7 | 249.6 (fast_hot) | met |
| enc_stretch | at most 150 e- | 238.7 | 249.6 (fast_hot) | stretch, missed |
| droop (85 C) | at most 2 mV | 0.043 | 0.071 (slow_cold) | met |
| pileup | at most 2 % | 0.30 | 13.86 (slow_cold) | pending |
| cell_match (16 seeds) | at most 8 mV | 3.8 over 15 seeds | seed 3 has no operating point | pending |
| power | at most 2.5 mW | 2.33 | | met |
| baseline_shift | at most 5 mV | 0 | 0 | stretch, met |
| csa_stability | at least 45 deg | 52.5 | 52.5 (typical) | met |
| shaper_stability | at least 45 deg | 75.3 | 73.3 (fast_hot) | met |
| hold_stability | at least 45 deg | 71.7 | 69.9 (fast_hot) | met |
| leakage_loop_stability | at least 45 deg | 81.9 | 75.6 (fast_hot) | met |
| startup | at most 1000 us | 39.0 | 41.8 (slow_cold) | met |
| model_agreement | at most 2 % | | | pending, no model yet |
| sequencer_bench | 0 failures | | | pending, no model yet |
| sequencer_reset | 0 unknown outputs | 0 | | met |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns | | | pending, no flow yet |
| trigger_one_fc (own, 16 seeds) | 0 faults | 0 in 12 seeds | 1 or 2 in 3 seeds, seed 3 has no operating point | pending |
| second_event_pileup (own) | at least 1 | 1 | | met |
| second_event_other_cell (own) | 3 readouts | 3 | | met |

In that run the chain bench read 42.3, 607.1, 302.9 and 200.3 mV above the baseline for 2, 30, 15 and 10 fC
at typical. Each figure is held against each corner's own run: typical (tt, 3.3 V, 27 C), slow_cold (ss,
2.7 V, -20 C, passives wcs) and fast_hot (ff, 3.6 V, 85 C, passives bcs). The noise figure is an estimate from
.noise at the shaper output. The peak detector is not drawn yet, so droop and cell match are on the schematic.

## Sign-off

The project needs `signoff`, the sign-off command installed on the build machine, which runs every bench at the
corners and with the mismatch seeds that the specification sets and holds each figure to its limit. Only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list
signoff/pending, which also lists the parts not built yet.

## Build and test

```
make          # builds the logic netlist and runs the chain bench at the typical corner
make test     # the own tests, then signoff run on each configuration in signoff/
```

`make bench BENCH=noise CORNER=slow_cold` runs one bench at one corner. The benches are plain ngspice decks in
benches/, around the fixture in benches/fixture.spice (supplies, references, the detector model and the pad
loads). The benches with the sequencer in the loop run its synthesised gates on XSPICE's event-driven
primitives; `make rtl` writes that netlist with Yosys.

The tools come with the machine: ngspice 45, Yosys with read_slang, Icarus Verilog, Tcl 8.6 and signoff, with
the IHP SG13G2 kit under $PDK_ROOT. .ci/run installs make and Tcl when they are missing.
