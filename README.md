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
| bias | mirrors of the 10 uA master current into one 10 uA current for each block, and the CSA reference |
| csa | NMOS-input folded cascode with a follower inside the loop, Cf = 100 fF, Cinj = 50 fF, Krummenacher leakage network with its integrator, reset switch and fast-settle mode |
| shaper | stage 1 Rd and Cd into R1 parallel C1 (gain 3), stage 2 R2 into R3 parallel C3, all time constants 0.464 us |
| trigger_comparator | fast CR-RC stage (0.08 us, gain 6) on the CSA output, comparator with about 1.3 mV of hysteresis, output on vddd |
| peak_detector | two hold_cell instances (OTA, one-way charging device, 2 pF hold capacitor, guarded hold switch, bleed, read buffer), mux of the buffered outputs, level shifters |
| output_buffer | PMOS source follower with its n-well on its source, and the atest switch |
| level_shifter | vddd to vdda shifter used by csa, peak_detector and output_buffer |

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
| vdda, vddd, vss | supply | 2.7 to 3.6 V, 1.08 to 1.32 V, ground |

## Results

RESULTS_TABLE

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
