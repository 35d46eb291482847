Design review
=============

The plan of the channel was reviewed before design, a second review of the plan followed, the first cut was
then reviewed as a designer would read it, and the plan as revised for that review was read once more. These
tables keep each finding by its identifier, its severity, the fix, and the row, test or run that covers it
with its result. A row of the sign-off configuration is named in double backquotes, and its figures are
those of the sign-off run that the README names. The droop, cell match and channel rows of that run use the
extracted peak detector, with the other blocks as schematics.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R1
     - Shaper stage 1 as Cd into R1 parallel C1 is CR-RC, so gain and peaking are wrong and stage 1 clips.
     - serious
     - Rd in series with Cd, Rd Cd = R1 C1 = R3 C3, stage 1 CR-RC with gain R1/Rd = 3.
     - ``peaking_time`` and ``gain_typical``: 0.993 us and 20.28 mV/fC at typical. Met.
   * - R2
     - With Cd on the CSA output the CSA loop gain is 15 to 20, so gain drops 5%.
     - serious
     - Follower inside the CSA loop; Cf is taken from the follower output.
     - ``csa_stability`` 59.8 deg worst (slow_cold); ``nonlinearity`` 0.19% worst. Met.
   * - R3
     - Time constants of 0.5 us put peaking at 1.216 us at slow_cold, and the crossings spread it 1.52 times.
     - serious
     - 2-bit trim of Cd, C1 and C3 chosen at 27 C (see F5).
     - ``peaking_time``: 0.886 to 1.135 us over the corners; crossed corners in doc/crossed_corners.rst.
   * - R4
     - The gain chain came to 18.8 to 19.1 mV/fC at typical, under the limit.
     - serious
     - Shaper gain centred on 20.0 mV/fC; transfer drives the detector model, not Cinj.
     - ``gain_typical`` 20.28 mV/fC; ``gain_corners`` 18.51 to 22.47 mV/fC. Met.
   * - R5
     - The leakage diode followed the default temperature law (1.8 uA at 85 C).
     - serious
     - XTI = 0 and EG = 0; every bench prints its leakage and stops outside 5%.
     - Every bench prints ``leakage_na`` (1.0026 to 1.0028 nA in the run); the stability bench checks each of
       its runs.
   * - R6
     - Start-up takes about 24 ms with the 80 pA network.
     - serious
     - CSA reset switch across Cf and a fast-settle mode, driven by the sequencer.
     - ``startup``: 53.9 to 71.4 us, with the 15 fC event after start-up within 2% of its settled value. Met.
   * - R7
     - The trigger on shaper stage 1 stays high 2.3 to 4.3 us, so a second event gives no edge.
     - serious
     - Fast CR-RC stage (0.08 us) on the CSA output inside the trigger comparator.
     - Own rows ``trigger_release`` (30 fC high for 0.450 to 0.693 us), ``second_event_pileup`` and
       ``second_event_other_cell`` (met at typical).
   * - R8
     - A 1:N compensation mirror makes Is fall with leakage and gives 4.9 mV of undershoot.
     - serious
     - The network keeps Is fixed, with a separate integrator on the compensation node.
     - ``leakage_loop_stability`` over 10 pA to 5 nA: 69.6 deg worst. ``baseline_shift``: 0 mV. Met.
   * - R9
     - Cell offsets of 2 mV rms leave 8 mV at 2.83 sigma; a mux on hold nodes shares charge.
     - serious
     - Large input pairs; the mux switches buffered outputs; match events start from one settled baseline.
     - ``cell_match`` on the extracted peak detector over 16 seeds: 2.90 mV worst. Met.
   * - R10
     - Edge detector history at 0 fires at reset release; read_done with valid low returns a peaking cell.
     - serious
     - Edge history from the synchronised level; read_done ignored while valid is low, two-flop synchroniser,
       two cycles long.
     - Icarus test ``tests/sequencer_test.sv`` with these cases: 103 passed, 0 failed
       (``make sequencer-test`` on commit 618cee8). The sequencer bench around the channel model repeats
       both read_done cases with the model's levels: 0 failures (``make sequencer-bench``, same commit).
   * - M1
     - The threshold moves with the offset of the fast stage too.
     - minor
     - Long mirror loads in the fast stage and the comparator (see F3).
     - ``trigger_one_fc`` over 16 seeds: no fault in any seed. Met.
   * - M2
     - Small steps return exponentially, so the undershoot grows with charge up to 7 fC.
     - minor
     - The kink is a line of the nonlinearity budget.
     - ``nonlinearity``: 0.048 to 0.193%. Met.
   * - M3
     - The lock has only a configuration of kind models.
     - minor
     - The peak detector has its own configuration of kind analog, and its layout key in the channel's.
     - ``signoff run signoff/peak_detector.toml``: DRC, LVS and ``droop`` (0.058 to 0.060 mV) pass.
   * - M4
     - CPU time of the sign-off run.
     - minor
     - None needed.
     - Measured: 102 core-minutes for the channel's configuration and 1.5 for the peak detector's.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 1
     - Shorting Cf in reset opens the leakage loop, so the compensation node is unsettled when reset ends.
     - serious
     - Separate controls: csa_reset opens Cf's switch 10 us after rst_n, csa_fast keeps the fast loop 50 us,
       the CSA parks the compensation node in reset, and the sequencer takes events only 250 us after rst_n.
     - ``startup`` from supplies at zero with the sequencer's windows: 53.9 to 71.4 us. Met.
   * - 2
     - A cell released just before an event keeps its old level and presents it as a new peak.
     - serious
     - A released cell tracks 20 cycles before it may peak; an event before then is lost.
     - Icarus test case, passing. On transistors with the logic, own rows ``release_lost`` (lost set by an
       event 100.1 ns after the release) and ``release_no_stale`` (two readouts, 204.4 and 411.4 mV for
       10 and 20 fC). Met at typical.
   * - 3
     - Trigger offset and hysteresis are as large as the 0.5 fC threshold.
     - serious
     - Fast stage gain of 6 (0.5 fC is 11 mV), long loads, hysteresis measured.
     - ``trigger_one_fc`` over 16 seeds: no fault. Own row ``trigger_hysteresis``: 1.45 to 1.76 mV. Met.
   * - 4
     - Start-up and baseline rows pass with a saturated CSA, because Cd blocks DC.
     - serious
     - Both benches inject 15 fC after settling; start-up within 2% of the settled value, baseline within
       20% of 300 mV.
     - ``startup`` and ``baseline_shift``: met at every corner.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - F1
     - 13.9 mV/fC, 3.3% and 13.9% pileup at slow_cold; no operating point in reset there.
     - serious
     - Cascode gate from a diode to vdda, vref 0.33 V, wider follower, low-density sinks.
     - ``gain_corners`` 18.51 mV/fC, ``nonlinearity`` 0.048%, ``pileup`` 0.078% and ``function_corners`` 4
       at slow_cold. Own row ``piled_event`` 0.54% worst, own row ``csa_headroom`` 152 mV worst. Met.
   * - F2
     - Seed 3 has no operating point; seeds 13 and 14 fail with vth at 0.67 V.
     - serious
     - Lower offset, so no seed rests inside the hysteresis. Seeds 13 and 14 were the operating-point search
       caught in the comparator's positive feedback, and the trigger bench starts that search from the idle
       comparator.
     - ``cell_match`` and ``trigger_one_fc``: every one of 16 seeds has an operating point. Met.
   * - F3
     - Fast stage and comparator offset 6.4 mV rms.
     - serious
     - 4u/8u fast-stage loads with a short output device, 1u/4u comparator loads.
     - ``trigger_one_fc`` over 16 seeds: every seed fires on 1 fC and rests low. Met.
   * - F4
     - ENC 238.7 e- at typical and 249.6 e- at fast_hot.
     - serious
     - Compensation device near 2qI, quiet bias filters, larger input device, longer shaper loads.
     - ``enc``: 175.0 e- worst (slow_cold), under 200. Table in doc/noise.rst.
   * - F5
     - Peaking time 1.214 us (ss, 2.7 V, 85 C, wcs) and 0.795 us (ff, 2.7 V, -20 C, bcs).
     - serious
     - 2-bit trim of Cd, C1 and C3 in 4% steps, chosen at 27 C.
     - Crossed corners in doc/crossed_corners.rst; ``peaking_time`` 0.886 to 1.135 us. Met.
   * - F6
     - Shaper baseline spread 21 mV sigma over seeds, near the hold OTA's range at slow_cold.
     - serious
     - 4u/4u shaper amplifier loads.
     - Cell A's held level spread 11.3 mV sigma over the 16 seeds of the match bench in the clean-clone run of commit e1f0d5e; ``cell_match`` 2.93 mV worst there. Met.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - G1
     - The cascode to vdda alone does not give +0.7 V of linear swing at 2.7 V.
     - serious
     - vref lowered to 0.33 V and a wider follower, so the high-impedance node sits lower.
     - Own rows ``csa_headroom`` (152 mV worst, at slow_cold) and ``piled_event`` (0.54% worst). Met.
   * - G2
     - Long fast-stage output device drops its second pole under the crossover.
     - serious
     - The output device stays 12u/1u; the compensation moved to 16u with a 12u nulling resistor.
     - Own rows ``trigger_stability`` (72.3 deg worst) and ``trigger_one_edge`` (one edge at every corner).
       Met.
   * - G3
     - A slow bias filter delays start-up past 1 ms.
     - serious
     - Filters of 20 us or less, bypassed while csa_fast is high.
     - ``startup`` with the 2% check: 71.4 us worst. Met.
   * - G4
     - The noise table cannot reach 150 e- at typical.
     - serious
     - Halved shaper resistors with doubled capacitors, larger input device, the untraced 81 e- placed.
     - ``enc`` 175.0 e- worst, met; ``enc_stretch`` (150) missed, listed.
   * - G5
     - The trim switches cannot turn on from vddd.
     - serious
     - A level shifter a bit, switches driven from vdda at the amplifiers' virtual grounds.
     - The shaping bench steps all four codes at every corner (0.781 to 1.284 us at 27 C). Met.

Review of the built channel
---------------------------

The channel as signed off was read again with single-bench runs, its sequencer bench run on patched copies
and its drawn peak detector measured. H5 and H8 to H12 belong to later work (the second peaking time and
the layout of both blocks as tiles), and the table says so.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - H1
     - An event in the last 0.3 us of a cell's peak window raises that cell's level, while its edge comes
       after the hold and goes to the other cell with no flag.
     - serious
     - HOLD_GUARD: an edge within 5 cycles after a hold sets pileup on the cell that held.
     - Directed test cases at g = 4 and 5 cycles after the hold (``sequencer_directed``: 0 failures). On transistors with the logic, own row ``flags_spacing``: small-first pairs 2.1 and 2.4 us apart flag the first cell, and 2.6 us apart read it unflagged and right; no silent error at any corner in the clean-clone run of commit acb5628. The model's pairs record in doc/model_records.rst shows no silent error from 0.2 to 8 us.
   * - H2
     - An event 2.3 to 3.5 us after another rides its tail with no flag.
     - serious
     - QUIET: an edge within 40 cycles of the previous edge sets pileup on the cell that takes it.
     - Directed test cases at 39 and 40 cycles, also after a piled or lost edge. On transistors ``flags_spacing``: 5 fC 3.9 us after 20 fC is flagged, 4.1 us after it reads unflagged and right; largest unflagged error on the model 0.42% of full scale.
   * - H3
     - The sequencer bench takes its expectations from the sequencer's outputs, so a sequencer that raises
       lost on every edge passes both sequencer rows.
     - serious
     - The bench predicts every outcome from the event times and the timing constants alone, and fails on a
       flag without cause. A row reads the directed test's failures.
     - benches/sequencer_bench.sv rewritten: 0 failures on the design; on patched copies a sequencer that raises lost on every edge gave 100 failures, the planted QUIET fault 28 and the peak window fault 613. The planted fault quiet_from_hold is a [[fault]] on ``sequencer_bench``, and ``sequencer_directed`` reads the directed test's failures (0).
   * - H4
     - At slow_cold, after 100 fC the CSA stays outside its linear range for hundreds of microseconds, and
       15 fC 170 us later reads 34% low with no flag.
     - serious
     - Overload comparator on the CSA output and an overload bit on the cell; an extra return current that
       flows only while the comparator is high.
     - Own row ``flags_overload`` (events 10 to 400 us after 100 fC): no silent error and recovery in 40 us at every corner in the clean-clone run of commit acb5628.
   * - H5
     - The trim's nominal sits at code 1 of 0 to 3, so the crossings used both ends.
     - minor
     - Three bits with the nominal at mid-code, with the second peaking time.
     - Later work: the trim is rebuilt with the 2 us mode.
   * - H6
     - The fast stage carries 0.743 mV rms against 1.45 to 1.76 mV of hysteresis, and every transient
       bench is noiseless.
     - serious
     - A bench with seeded noise of the size that .noise gives at the comparator input, and events near
       threshold.
     - Own rows ``trigger_noise_1fc`` and ``trigger_noise_near_threshold``. 1 fC gave one edge per event at every corner in the clean-clone run of commit acb5628. 0.6 fC gives no edge without noise and at most one of six with it (6, 6 and 5 of 6 missed at typical, slow_cold and fast_hot there), so that row stands in the pending list with three recorded attempts and doc/failures.rst.
   * - H7
     - test_mode_gain reads 20.63 to 20.70 mV/fC while the gain for detector charge spreads 18.51 to 22.47.
     - minor
     - The row's text and the datasheet say that test mode measures the channel behind the Cinj/Cf ratio.
     - ``test_mode_gain``'s text; the datasheet's Test mode section.
   * - H8
     - Each hold capacitor's top plate lies bare at the block's edge.
     - serious
     - TopMetal2 shield on vss with a keep-out.
     - Later work, with the tiles.
   * - H9
     - Every layer is far below the kit's minimum density and no nofill is drawn.
     - serious
     - Nofill over hold nodes, capacitors and pairs, and the block's own symmetric fill.
     - Later work, with the tiles.
   * - H10
     - Pins and supplies were drawn for LVS only.
     - serious
     - Rails with straps, edge pins, a separate return for the shifters, a LEF abstract.
     - Later work, with the tiles.
   * - H11
     - The pending ENC stretch row calls 150 e- out of reach while its own floor is under 150.
     - minor
     - A passive pole after shaper stage 2, with the noise bench at the code in use.
     - Later work, with the second peaking time. ``enc_stretch`` stays listed.
   * - H12
     - hold_stability comes from the schematic, while the extracted loop nodes carry 20 to 122 fF.
     - minor
     - Stability as plain decks, the hold loop on the extracted block.
     - Later work, with the second peaking time.

Smaller points from the same review: the datasheet now gives the hold 2.3 us after the charge and names the
read_cell pin; benches/test_mode.py fails on a negative slope (a test case reads the steps in the wrong
order); the model reads the pedestal after its read buffer has settled; the figures for F2, F3 and F6 above
were dropped where no run could be named and now come from the sign-off run; flow/tracks.tcl says why the project's track pitches stand (with the kit's own, the flow routed clean but took 22.6 minutes instead of 3.5).

Review of the plan for flags, the second peaking time and the drawn CSA
------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - J1
     - A cell released while holding 30 fC could take an event 0.1 us later and read it high.
     - serious
     - RECOVER_CYCLES covers the bleed from the largest held level plus the trigger's latency, in test mode
       too.
     - RECOVER_CYCLES raised to 25 after the recover bench found 1.81 us of bleed from 1.61 V at typical. Own row ``recover_settle`` against 2.15 us: 1.81 us at typical, 1.21 us at slow_cold (1.07 V held) and 1.66 us at fast_hot in the clean-clone run of commit acb5628. Directed cases at 24 and 25 cycles, also in test mode.
   * - J2
     - A return path that acts above the overload level by a device's knee still conducts inside the linear
       range; one that stops at the level leaves the CSA there for Is.
     - serious
     - The extra return current is switched by the overload comparator, whose wide hysteresis lets it run
       until the CSA is well inside its linear range; events up to 10 us after it stops are marked overloaded.
     - The return (4 nA, about 40 mV/us) runs only while the comparator is high, from its trip to its release, and ``flags_overload`` holds events after 100 fC to 12 mV or a flag at every corner in the clean-clone run of commit acb5628.
   * - J3
     - ptime and the trim would miss a new passive pole's capacitor.
     - serious
     - Every time-setting capacitor gets its ptime and trim shares.
     - Later work, with the second peaking time.
   * - J4
     - The additions are not budgeted in CI time.
     - minor
     - Each bench's minutes measured first; sweeps on the model.
     - Each new bench was timed alone before it went in. The benches with the logic now start from the
       settled channel, the event-flag rows come first among the own rows (signoff starts runs in row
       order), and the overload deck runs at a 100 ns step limit. Not met yet: the clean-clone run of commit acb5628 took 39 minutes on 8
       cores (32 in the channel's spec step, 245 core-minutes), against 30.
   * - J5
     - 15 fC on +0.5 V of piled charge reaches +0.64 V, over a 0.6 V level, so a right read is flagged.
     - minor
     - The level follows the CSA baseline at about +0.65 V, and the comparator being high is the flag's cause.
     - The trip and release taps hang from vref on a string of its own resistor. On the model's typical fit the trip is +0.672 V and the release +0.359 V. ``csa_headroom`` 152.1 mV worst at slow_cold in the clean-clone run of commit acb5628.
   * - J6
     - Documents omitted when rst_n may rise, out and flags are final, and test_mode may change, claimed flags
       under leakage steps, and left transfer's cell unnamed.
     - minor
     - Statements in the README and datasheet.
     - Scratch runs outside CI, no bench.
