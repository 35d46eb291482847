Design review
=============

The plan of the channel was reviewed before design, and a second review of the plan followed. This table
keeps each finding, its severity, the fix, and the row, test or run that covers it with its result. Figures
come from the runs named in the last column. A row of the sign-off configuration is named in double
backquotes, and its figures are those of the CI run in the README's table.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - Shaper stage 1 as Cd into R1 parallel C1 is CR-RC, so gain and peaking are wrong and stage 1 clips.
     - serious
     - Rd in series with Cd, Rd Cd = R1 C1 = R3 C3, stage 1 CR-RC with gain R1/Rd = 3.
     - ``peaking_time`` and ``gain_typical`` rows: 0.988 us and 20.18 mV/fC at typical.
   * - With Cd on the CSA output the CSA loop gain is 15 to 20, so gain drops 5%.
     - serious
     - Follower inside the CSA loop; Cf is taken from the follower output.
     - Scratch loop-gain run of the CSA with the shaper and trigger load: 94 at 1 MHz. ``csa_stability`` row.
   * - Time constants of 0.5 us put peaking at 1.216 us at slow_cold.
     - serious
     - Time constants of 0.485 us in the plan; 0.464 us here, which centres the measured peaking time
       (amplifier delay about 60 ns) between fast_hot and slow_cold.
     - ``peaking_time`` row at every corner. The crossed corners are not run yet.
   * - The gain chain came to 18.8 to 19.1 mV/fC at typical, under the limit.
     - serious
     - Shaper gain near 7.8, centred on 20.0 mV/fC; transfer drives the detector model, not Cinj.
     - ``gain_typical`` row: 20.18 mV/fC.
   * - The leakage diode followed the default temperature law (1.8 uA at 85 C).
     - serious
     - XTI = 0 and EG = 0; every bench prints its leakage and stops outside 5%.
     - Every bench prints ``leakage_na``; the stability bench checks each of its runs. Detector model alone,
       with in at 0.6 V, at -20, 27 and 85 C: 1.0026 nA at each (a scratch operating point of the model).
   * - Start-up takes about 24 ms with the 80 pA network.
     - serious
     - CSA reset switch across Cf and a fast-settle mode, driven by the sequencer.
     - ``startup`` row, with a 15 fC event after start-up that must read right: 39.0 to 41.8 us over the
       corners, met. The bench gives csa_reset and csa_fast from sources with the sequencer's windows.
   * - The trigger on shaper stage 1 stays high 2.3 to 4.3 us, so a second event gives no edge.
     - serious
     - Fast CR-RC stage (0.08 us here) on the CSA output inside the trigger comparator.
     - Scratch run of the trigger comparator: a 30 fC step stays over threshold 0.59, 0.70 and 0.48 us at
       typical, slow_cold and fast_hot. ``second_event_pileup`` and ``second_event_other_cell`` rows: met at
       typical (pileup set at 1.5 us, three readouts).
   * - A 1:N compensation mirror makes Is fall with leakage and gives 4.9 mV of undershoot.
     - serious
     - The network keeps Is fixed (67.7 pA at every leakage), with a separate integrator on the compensation node.
     - ``leakage_loop_stability`` row over 10 pA to 5 nA: 75.6 deg worst, met. ``baseline_shift`` row: 0 mV.
   * - Cell offsets of 2 mV rms leave 8 mV at 2.83 sigma; a mux on hold nodes shares charge.
     - serious
     - Large input pairs; the mux switches buffered outputs; match events start from the same settled baseline.
     - ``cell_match`` row over 16 seeds: 3.8 mV at most over 15 seeds; seed 3 has no operating point, pending.
   * - Edge detector history at 0 fires at reset release; read_done with valid low returns a peaking cell.
     - serious
     - Edge history from the synchronised level; read_done ignored while valid is low, two-flop synchroniser,
       two cycles long.
     - Icarus test ``tests/sequencer_test.sv`` with these cases: 95 passed, 0 failed.
   * - The threshold moves with the offset of the fast stage too.
     - minor
     - Offset of the fast stage and comparator together kept near 1 mV rms by large input pairs.
     - ``trigger_one_fc`` row over 16 seeds: 3 seeds fail, pending.
   * - Small steps return exponentially, so the undershoot grows with charge up to 7 fC.
     - minor
     - The kink is a line of the nonlinearity budget.
     - ``nonlinearity`` row: 0.030% at typical (3.3% at slow_cold, pending).
   * - The lock has only a configuration of kind models.
     - minor
     - The peak detector gets its own configuration of kind analog when drawn.
     - Not built yet; listed in signoff/pending.
   * - CPU time of the sign-off run.
     - minor
     - None needed.
     - Measured on the whole run (see the README).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - Shorting Cf in reset opens the leakage loop, so the compensation node is unsettled when reset ends.
     - serious
     - Separate controls: csa_reset opens Cf's switch 10 us after rst_n, csa_fast keeps the fast loop 50 us,
       the CSA parks the compensation node in reset, and the sequencer takes events only 250 us after rst_n.
     - ``startup`` row from supplies at zero with the sequencer's windows, and a 15 fC event after start-up:
       met at every corner. Fixed.
   * - A cell released just before an event keeps its old level and presents it as a new peak.
     - serious
     - A released cell tracks 20 cycles before it may peak; an event before then is lost.
     - Icarus test case (release, trigger one clock later: lost), passing. Not yet run on transistors, so it
       stays on the pending list.
   * - Trigger offset and hysteresis are as large as the 0.5 fC threshold.
     - serious
     - Fast stage gain of 6, so 0.5 fC is 11 mV at the comparator; hysteresis sized for about 1.3 mV, not
       measured yet.
     - ``trigger_one_fc`` row: 12 of 16 seeds pass; in 3 the comparator is high at rest or misses 1 fC, and
       seed 3 has no operating point. Still open and pending.
   * - Start-up and baseline rows pass with a saturated CSA, because Cd blocks DC.
     - serious
     - Both benches inject 15 fC after settling and fail unless the held level is within 20% of 300 mV.
     - ``startup`` and ``baseline_shift`` rows: the 15 fC event read 305 mV after start-up and at 10 pA and
       5 nA at typical (``signoff sim`` runs). Fixed.
