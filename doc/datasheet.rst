ginger-peak datasheet
=====================

ginger-peak is a one-channel readout for a CdZnTe pixel of a photon-counting SPECT chip, built on IHP
SG13G2 with sg13_hv devices. It takes electron charge from 1 to 30 fC from the pixel anode and holds the
peak of the shaped pulse at 20 mV/fC. Two DC-coupled peak-detect-and-hold cells are used in turn, so while
one cell holds a peak for readout the other tracks the baseline, and an event that arrives during readout
is captured by the second cell.

The channel is two cells. The analog cell ginger_peak contains the charge-sensitive amplifier (CSA) with
Krummenacher leakage compensation, a CR-RC2 shaper with 1 us peaking and a 2-bit trim, the two-cell peak
detector, a PMOS source-follower output buffer and a continuous-time trigger comparator. The sequencer
(rtl/sequencer.sv, 10 MHz, on vddd) steers events to the hold cells, picks the cell that is read and
resets the CSA at power-up.

Block diagram
-------------

::

    inject --Cinj--+
                   |
    detector ----> CSA ------> shaper (CR-RC, RC) ------> peak detector ------> output buffer --> out
                   (Cf, Krummenacher,                     (cell A, cell B,   |                  +--> atest
                    reset, fast mode)                      buffered mux)     |
                   |                                          ^             |
                   +--> trigger comparator (fast CR-RC) --> sequencer (vddd)

Pins
----

The channel's pins, the analog cell and the sequencer together:

=========================  ====  =======  ============================================================
pin                        dir   domain   use
=========================  ====  =======  ============================================================
in                         in    analog   pixel anode, electrons flow in and leakage flows out
inject                     in    analog   tester step into Cinj (50 fF), 20 mV of step for each fC
ibias                      in    analog   10 uA master bias current from the chip reference
vbl                        in    analog   shaper and hold baseline, 0.70 V
vth                        in    analog   trigger threshold, 11 mV under vbl for 0.5 fC
out                        out   analog   held level through the source follower
atest                      out   analog   the same level on the test pad while test_mode is set
clk                        in    vddd     sequencer clock, 10 MHz
rst_n                      in    vddd     reset, active low, low until 10 us after vdda and vddd are up
read_done                  in    vddd     readout of the shown cell finished, two clock cycles or more
test_mode                  in    vddd     static test mode, set while rst_n is low
ptrim0, ptrim1             in    vddd     static peaking-time trim, set once at test
valid                      out   vddd     a held level is shown at out
read_cell                  out   vddd     the cell shown at out (high for cell B)
lost                       out   vddd     since the last read, an event found no cell to take it
pileup                     out   vddd     the level shown at out may carry another event's charge
overload                   out   vddd     the level shown at out was taken while the CSA was beyond its linear range
vdda                       in    supply   analog supply, 2.7 to 3.6 V
vddd                       in    supply   logic supply, 1.08 to 1.32 V
vss                        in    supply   common ground
=========================  ====  =======  ============================================================

Inside the channel the two cells meet on vddd signals: trigger and over from the analog cell, and sample_a,
sample_b, bleed_a, bleed_b, select_b, atest_en, csa_reset and csa_fast from the sequencer. Level shifters
inside the analog cell take the controls up to vdda.

Operating conditions
--------------------

=======================  ========  ========  ========  =====
quantity                 min       typ       max       unit
=======================  ========  ========  ========  =====
vdda                     2.7       3.3       3.6       V
vddd                     1.08      1.2       1.32      V
temperature              -20       27        85        C
input charge             1                   30        fC
detector capacitance               2                   pF
detector leakage         0.01      1         5         nA
ibias                              10                  uA
vbl                                0.70                V
clk                                10                  MHz
=======================  ========  ========  ========  =====

The three sign-off corners are typical (tt, 3.3 V, 27 C, vddd 1.2 V), slow_cold (ss, 2.7 V, -20 C,
resistors, capacitors and bipolars wcs, vddd 1.08 V) and fast_hot (ff, 3.6 V, 85 C, bcs, vddd 1.32 V).
Unless a row says otherwise, the detector is the bench model with 2 pF and 1 nA of leakage.

Operation
---------

While rst_n is low, and for 50 us after it rises, the sequencer holds the CSA in reset and fast-settle
mode. Both hold cells then track the shaper output and cell A is the active cell. rst_n must stay low until
at least 10 us after vdda and vddd are up, as in the startup bench. Released 1 us after a 1 us supply ramp,
the channel fails to start at slow_cold: the CSA does not settle, and events are read flagged or on a moved
baseline.

A normal event runs as follows:

- The trigger comparator fires on the fast stage, and the sequencer puts the active cell into peak mode,
  where its charging device can only raise the hold node.
- Twenty clock cycles (2.0 us) after the trigger edge, 2.3 us after the charge, the cell goes to hold,
  valid is asserted, and the other cell becomes active while it still tracks.
- out shows the oldest held cell, and read_cell tells which one it is.
- The reader samples out and then pulses read_done for at least two clock cycles. That cell returns to
  tracking, and out shows the next held cell if there is one.
- out, pileup and overload are final 0.5 us (HOLD_GUARD_CYCLES) after valid rises, and after read_cell
  changes, so they are sampled no sooner. Sampled as valid rises, pileup can still be low for a level that
  carries the next pulse.

Every held level that may be wrong leaves the channel with a flag. This holds at a steady detector
leakage. A step of the leakage from 10 pA to 5 nA fails it: the step itself can be held as an event, and
until the compensation has followed, levels are read on a moved baseline without a flag, or events give no
edge and are not counted as lost. pileup and overload belong to the cell, are shown while that cell is at
out, and clear when it is read. lost covers the events since the last read. read_done is ignored while
valid is low.

.. list-table::
   :header-rows: 1
   :widths: 12 30 58

   * - flag
     - meaning
     - set when
   * - pileup
     - the level shown may carry another event's charge
     - an edge falls in the cell's peak window (20 cycles from its own edge); an edge comes within 5 cycles
       (0.5 us) after the cell went to hold, because the new pulse may already have raised it; the cell takes
       an event whose edge came within 40 cycles (4 us) of the previous edge, because the new pulse rides the
       tail of the last
   * - overload
     - the level shown was taken while the CSA was beyond its linear range, or while its return acted
     - the overload comparator was high, or fell less than 100 cycles (10 us) before, in any cycle from the
       cell's edge to its hold
   * - lost
     - an event since the last read found no cell able to take it
     - an edge finds both cells holding, or the free cell within 25 cycles (2.5 us) of its release, while it
       bleeds back to the baseline

The cycles are those of the 10 MHz clock, counted from the synchronised trigger edge, which comes 0.25 to
0.35 us after the charge. Two events closer than the trigger's resolving time give one edge and are read as
one event, with no flag. That merge window is the time the first pulse keeps the trigger high, under 0.9 us
after 30 fC (the trigger_release row) and less for smaller events.

After an event beyond the CSA's linear range (above about 60 fC, or a pile of smaller ones) the overload
comparator trips and a 4 nA return brings the CSA output back at about 40 mV/us until it is well inside its
linear range. Events in that time, and for 10 us after it, carry the overload flag. In the overload bench 15 fC read unflagged and right from 40 us after 100 fC at every corner
(the clean-clone run of commit 583703b), against a goal of 100 us.

The mean signal current must stay under the Krummenacher return current, near 14 kcps of 4.8 fC at
typical. Above it the CSA output climbs step by step until the overload comparator trips, so events are
flagged rather than read wrong.

From the model (``make model-rate``, doc/model_records.rst), 90 % of 4.8 fC events with Poisson arrivals
are read alone and unflagged up to 14.8 kcps, and from one to five times that rate no event is read wrong
without a flag or lost without lost. While the overload return acts, the trigger's fast stage sits about
23 mV further from its threshold, so events under about 1.7 fC give no edge then (on the model) and are
neither read nor counted as lost.

The peaking-time trim (ptrim1, ptrim0) is chosen once at test at 27 C for each die and then left alone.
Code 1 centres the typical corner. The shaping bench picks, at each corner, the code that brings the
peaking time nearest 1 us at 27 C and then measures it at the corner's own temperature.

Test mode
---------

test_mode is set while rst_n is low. With test_mode set, the sequencer then uses only cell A, atest_en is
asserted and atest follows out. Raised later, after an odd number of held events, the first event in test
mode is held in cell B. In test mode a falling step on inject puts charge through the on-chip 50 fF Cinj in
place of the detector, 1 fC for each 20 mV of step. ``make test-mode CORNER=typical`` runs the whole
channel on transistors with steps of 2, 15 and 30 fC and prints the gain and linearity derived from the
three readouts (benches/test_mode.py). Cinj and Cf are both MIM capacitors and track, so test mode measures
the channel behind the Cinj/Cf ratio and not its gain for detector charge. The test-mode gain moves far
less over the corners than the gain for detector charge (the rows test_mode_gain, test_mode_cell_a and
test_mode_atest below).

Model
-----

A real-number SystemVerilog model of the channel (model/, one module a block) takes its parameters from block
simulations at each corner and is compared with the transistors on the held level for 20 fC (the row
model_agreement). The sequencer's self-checking bench and the long records in doc/model_records.rst run on
it.

Electrical characteristics
--------------------------

.. generated run: written by doc/datasheet/generate.py from a sign-off run, do not edit

These figures come from run 583703b, the clean-clone CI run on 8 cores, which is ``signoff run signoff/ginger_peak.toml`` and ``signoff run signoff/peak_detector.toml``, with the noise breakdown from ``make noise-breakdown CORNER=typical``.

.. end of generated run

The table below is written by doc/datasheet/generate.py from the run's spec/values.csv. min and max are
taken over every corner and sample that the row asks for, and typ is the figure at the typical corner (for
rows with mismatch samples, the mean of the samples). The source column tells which netlists made the
figure:

- schematic, extracted peak detector means that the peak detector was simulated from its extracted layout
  and the other blocks from their schematics. Every bench of the whole channel is of this kind.
- schematic means that the bench held only schematics, as the stability bench does with its copies of
  the blocks.
- extracted means that every block of the bench was simulated from its extracted layout. This is the case
  for the peak detector's own droop row.
- RTL means a logic simulation of rtl/sequencer.sv in Icarus, and RTL and model the sequencer around the
  channel model.
- routed layout means the sequencer after the stock OpenROAD flow, from the flow's own reports.
- model means the real-number model of the channel.

ENC is an estimate from ``.noise`` at the shaper output, because ngspice has no periodic noise analysis and
its devices are silent in transient. gain_typical, gain_corners and nonlinearity are measured on cell A,
because the transfer bench holds every charge there. baseline_shift compares the settled baselines at
10 pA and 5 nA, not a step between them. Stretch rows gate nothing and are printed as met or unmet all the
same.

.. generated characteristics: written by doc/datasheet/generate.py from a sign-off run, do not edit

==============================================  =======  ======  ======  ============  =====  ==================================  ==============
row                                             min      typ     max     limit         unit   source                              status
==============================================  =======  ======  ======  ============  =====  ==================================  ==============
function_typical, typical only                  4        4       4       at least 4    -      schematic, extracted peak detector  met
function_corners                                4        4       4       at least 4    -      schematic, extracted peak detector  met
gain_typical, typical only                      20.28    20.28   20.28   19 to 21      mV/fC  schematic, extracted peak detector  met
gain_corners                                    18.51    20.28   22.47   17 to 23      mV/fC  schematic, extracted peak detector  met
nonlinearity                                    0.0446   0.1307  0.208   at most 1     %      schematic, extracted peak detector  met
peaking_time                                    0.8904   0.9947  1.137   0.8 to 1.2    us     schematic, extracted peak detector  met
enc                                             170.5    170.8   175     at most 250   e-     schematic, extracted peak detector  met
enc_stretch                                     170.5    170.8   175     at most 150   e-     schematic, extracted peak detector  stretch, unmet
droop, 85 C                                     0.012    0.048   0.104   at most 2     mV     schematic, extracted peak detector  met
pileup                                          0.07783  0.2642  0.3002  at most 2     %      schematic, extracted peak detector  met
cell_match, 16 mismatch samples at typical      0.132    1.261   3.355   at most 8     mV     schematic, extracted peak detector  met
power, typical only                             2.38     2.38    2.38    at most 2.5   mW     schematic, extracted peak detector  met
baseline_shift                                  0        0       0       at most 5     mV     schematic, extracted peak detector  stretch, met
csa_stability                                   77.12    78.64   80.32   at least 45   deg    schematic                           met
shaper_stability                                51.56    53.64   55.46   at least 45   deg    schematic                           met
hold_stability                                  70.25    71.1    71.1    at least 45   deg    schematic                           met
leakage_loop_stability                          69.6     78.11   80.18   at least 45   deg    schematic                           met
startup                                         54.11    54.11   71.34   at most 1000  us     schematic, extracted peak detector  met
model_agreement, typical only                   0.622    0.622   0.622   at most 2     %      model                               met
sequencer_bench, typical only                   0        0       0       at most 0     -      RTL and model                       met
sequencer_reset, typical only                   0        0       0       at most 0     -      RTL                                 met
flow_violations, typical only                   0        0       0       at most 0     -      routed layout                       met
flow_setup_slack, typical only                  58.91    58.91   58.91   at least 0    ns     routed layout                       met
flow_hold_slack, typical only                   0.1148   0.1148  0.1148  at least 0    ns     routed layout                       met
flags_overload                                  0        0       0       at most 0     -      schematic, extracted peak detector  met
overload_recovery                               40       40      40      at most 100   us     schematic, extracted peak detector  stretch, met
flags_spacing                                   0        0       0       at most 0     -      schematic, extracted peak detector  met
recover_settle                                  1.211    1.808   1.808   at most 2.15  us     extracted                           met
trigger_noise_1fc                               0        0       0       at most 0     -      schematic, extracted peak detector  met
trigger_noise_near_threshold                    5        6       6       at most 0     -      schematic, extracted peak detector  unmet
trigger_one_fc, 16 mismatch samples at typical  0        0       0       at most 0     -      schematic, extracted peak detector  met
second_event_pileup, typical only               1        1       1       at least 1    -      schematic, extracted peak detector  met
second_event_other_cell, typical only           3        3       3       exactly 3     -      schematic, extracted peak detector  met
release_lost, typical only                      1        1       1       at least 1    -      schematic, extracted peak detector  met
release_no_stale, typical only                  2        2       2       exactly 2     -      schematic, extracted peak detector  met
piled_event                                     0.4427   0.4427  0.5748  at most 2     %      schematic, extracted peak detector  met
csa_headroom                                    152.1    171.4   181.8   at least 150  mV     schematic, extracted peak detector  met
trigger_one_edge                                1        1       1       exactly 1     -      schematic, extracted peak detector  met
trigger_release                                 0.4501   0.5734  0.6928  at most 0.9   us     schematic, extracted peak detector  met
trigger_hysteresis                              1.449    1.656   1.758   at most 2     mV     schematic, extracted peak detector  met
trigger_stability                               72.24    72.76   73.53   at least 45   deg    schematic                           met
test_mode_gain                                  20.64    20.66   20.7    17 to 23      mV/fC  schematic, extracted peak detector  met
test_mode_cell_a                                0        0       0       at most 0     -      schematic, extracted peak detector  met
test_mode_atest                                 0        0       0.0001  at most 1     mV     schematic, extracted peak detector  met
sequencer_directed, typical only                0        0       0       at most 0     -      RTL                                 met
model_gain, typical only                        20.26    20.26   20.26   19 to 21      mV/fC  model                               met
droop (block alone), 85 C                       0.058    0.058   0.06    at most 2     mV     extracted                           met
==============================================  =======  ======  ======  ============  =====  ==================================  ==============

.. end of generated characteristics

Rows that the run did not measure stand on the pending list with these reasons:

.. generated pending: written by doc/datasheet/generate.py from a sign-off run, do not edit

None.

.. end of generated pending

Note that the enc_stretch row is unmet. The detector's own shot noise and a compensation device at 2qI
already give 123 e- at typical against 150 e-, and the noise breakdown below shows where the rest comes
from.

Typical curves
--------------

Every plot below carries the name of the run that made it in its lower right corner.

Transfer
~~~~~~~~

The transfer bench drives the detector model with charges from 1 to 30 fC and reads the held level at
out. The lower panel is each corner's deviation from its own least-squares line.

.. image:: datasheet_transfer.png
   :alt: held level against charge and residuals from the fitted line at three corners

Shaped pulse
~~~~~~~~~~~~

The shaper output for 15 fC with trim code 1, at 27 C and each corner's process, supply and passives,
which is the condition under which the trim is chosen.

.. image:: datasheet_shaping.png
   :alt: shaper output for 15 fC at three corners

Noise breakdown
~~~~~~~~~~~~~~~

Each device's part of the ENC at typical, from the noise_breakdown bench (``make noise-breakdown
CORNER=typical``), referred to the input through the shaper's peak response to 1 fC. Only devices with 5 e-
or more are printed by the bench, and the fourteen largest are shown.

.. image:: datasheet_noise.png
   :alt: ENC by device at the typical corner

Chain
~~~~~

The chain bench at typical, with the synthesised sequencer in the loop and a slow tester that pulses
read_done. It sends 2 fC, 30 fC, 15 fC five microseconds after the 30 fC event, and 10 fC. The 15 fC event
arrives 5 us after the 30 fC event. In this sequence every event finds a tracking cell, so lost and pileup
stay low. The hold nodes sit inside the cells, and out is the
buffered level of the cell shown, so it sits above them by the follower's gate-source voltage.

.. image:: datasheet_chain.png
   :alt: hold nodes of both cells, out, and the flags valid, cell, lost and pileup

.. generated details: written by doc/datasheet/generate.py from a sign-off run, do not edit

For 2, 30, 15 and 10 fC the chain bench read 42.1, 610.1, 304.4 and 202.0 mV at typical; 39.1, 557.2, 279.7 and 184.7 mV at slow_cold; 45.0, 675.3, 336.6 and 223.8 mV at fast_hot above the baseline. The shaping bench chose trim code 1 at typical, 0 at slow_cold and 3 at fast_hot. Both come from run 583703b, the clean-clone CI run on 8 cores.

.. end of generated details

Layout
------

The peak detector is drawn by layout/peak_detector.tcl in Magic from the kit's device generators: cell B,
and cell A as its mirror image about the centre line, each 2 pF hold capacitor outboard of its cell, and
the level shifters and read mux on the centre line. ``make layout-png`` draws the plot below from the GDS
that ``make layout`` builds (457.6 by 80.1 um).

.. image:: peak_detector_layout.png
   :alt: layout of the peak detector
