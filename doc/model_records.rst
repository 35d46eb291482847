Long records on the model
=========================

These records are too long for CI, so they run on the real-number model of the channel, and none of them
gates CI. Each section names the run that made it.

Transfer at the three corners
-----------------------------

This record was made on commit 618cee8, before the overload comparator and its return path were added to
the model, and it has not been run again since.

``make model-transfer`` runs the model bench at typical, slow_cold and fast_hot, so each corner's parameters
come from that corner's block simulations. It then runs the model with the transfer bench's controls for
0.5 to 40 fC in steps of 0.5 fC. The line is fitted over 1 to 30 fC, as the nonlinearity row does, and the
deviation above 30 fC is taken from the same line.

.. list-table::
   :header-rows: 1

   * - corner
     - gain (mV/fC)
     - nonlinearity over 1 to 30 fC
     - largest deviation from 30 to 40 fC
     - 0.5 fC
     - 40 fC
   * - typical
     - 20.269
     - 0.064 % of 607.5 mV
     - 0.32 mV
     - 10.01 mV
     - 810.5 mV
   * - slow_cold
     - 18.628
     - 0.084 % of 558.3 mV
     - 0.35 mV
     - 9.34 mV
     - 745.0 mV
   * - fast_hot
     - 22.303
     - 0.049 % of 668.6 mV
     - 0.32 mV
     - 11.05 mV
     - 892.0 mV

The model stays linear to 40 fC at every corner. Its CSA ceiling, fitted from a 150 fC event, is 1.60 V above
the baseline at typical and 1.14 V at slow_cold, and 40 fC takes 0.39 V of it. The transistor channel's
nonlinearity (0.132 % at typical, 0.193 % at worst in sign-off run 399e7f4) is larger than the model's, because
the model has no loop-gain compression in the CSA and only the Krummenacher kink. The model's agreement on
20 fC in the same runs was 0.637 %, 0.153 % and 1.131 %.

Event flags on the model
------------------------

The three records below run the sequencer's RTL, the model and a reader that acts as a slow tester through
the record mode of the sequencer bench. The bench predicts every cell, flag and read from the event times
and the sequencer's timing constants, and compares the sequencer's outputs with that prediction in every
clock cycle, so each run also prints the bench's failure count. It was 0 in every run below.

A readout is a silent error when it carries neither pileup nor overload and lies more than 2 % of the
600 mV full scale (12 mV) from the level that its events give alone. An event that is neither read nor
flagged lost is a silent error as well. Events that come while the trigger is still high from the event
before give no edge of their own and are read as one event with it (the merge window). Such a readout is
held against the level that the events on that edge give together.

The model ran at its default parameters, which are the typical fit of the model bench
(``signoff sim ... model --corner typical`` on the same working tree, with the overload comparator in the
model bench's cell list through a scratch copy of the configuration). The overload comparator trips at
+0.672 V and releases at +0.359 V above the CSA baseline after 118 ns, and its switched return adds
38.3 mV/us to the Krummenacher return of 0.70 mV/us. The sequencer was the working tree's RTL, with
RECOVER_CYCLES at 25.

The records were made with ``make model-pairs``, ``make model-recovery`` and ``make model-rate`` (that is,
``tclsh benches/model_records.tcl pairs``, ``recovery`` and ``rate``) on the working tree over commit
b6fe976. Each writes its tables and logs to build/records.

Pairs of events
~~~~~~~~~~~~~~~

Each pair of 20 fC and 5 fC, in both orders, follows a reset of the channel, and the spacing runs from
0.2 to 8.0 us in steps of 0.1 us. The error of a readout is taken against its own event alone. The table
groups the spacings that give the same outcome, with the largest error among the readouts that carry no
flag and among those that carry one.

.. list-table::
   :header-rows: 1

   * - order
     - spacing (us)
     - outcome
     - largest error without a flag (% of full scale)
     - largest error with a flag (% of full scale)
   * - 20 then 5 fC
     - 0.2 to 0.8
     - one edge, read as one without a flag
     - 0.18, against the pair alone
     - none flagged
   * - 20 then 5 fC
     - 0.9 to 1.8
     - first read with pileup, second on its peak
     - none unflagged
     - 3.98
   * - 20 then 5 fC
     - 1.9 to 2.3
     - both read with pileup (HOLD_GUARD on the first, QUIET on the second)
     - none unflagged
     - 17.83
   * - 20 then 5 fC
     - 2.4 to 3.8
     - first read, second read with pileup (QUIET)
     - 0.09
     - 7.05
   * - 20 then 5 fC
     - 3.9 to 8.0
     - both read
     - 0.42
     - none flagged
   * - 5 then 20 fC
     - 0.2 to 0.7
     - one edge, read as one without a flag
     - 0.26, against the pair alone
     - none flagged
   * - 5 then 20 fC
     - 0.8 to 2.0
     - first read with pileup, second on its peak
     - none unflagged
     - 62.09
   * - 5 then 20 fC
     - 2.1 to 2.5
     - both read with pileup (HOLD_GUARD on the first, QUIET on the second)
     - none unflagged
     - 3.12
   * - 5 then 20 fC
     - 2.6 to 4.0
     - first read, second read with pileup (QUIET)
     - 0.08
     - 1.04
   * - 5 then 20 fC
     - 4.1 to 8.0
     - both read
     - 0.10
     - none flagged

No pair gave a silent error. The merge window ends between 0.7 and 0.9 us, since 20 fC keeps the trigger
high longer than 5 fC. The largest unflagged error, -0.42 % of full scale, is the Krummenacher return's
undershoot under 5 fC 7.7 us after 20 fC, and the tail of 20 fC just past QUIET (5 fC 3.9 us after it)
adds 0.20 %. The flags cover errors up to 62 % of full scale, where the 20 fC event is held on the peak of
the 5 fC event.

Recovery after 100 fC
~~~~~~~~~~~~~~~~~~~~~

Each trial is a reset, 100 fC, then 15 fC 1 to 40 us later in steps of 1 us, and 45, 50, 60, 80, 100,
150, 200, 300 and 400 us later. The error is taken against 15 fC alone.

.. list-table::
   :header-rows: 1

   * - delay of the 15 fC event (us)
     - flags
     - error, % of full scale
   * - 1
     - on the peak of the 100 fC event (pileup, overload)
     - +223.6
   * - 2 to 3
     - pileup (QUIET) and overload
     - +79.8 to -9.2
   * - 4 to 16
     - overload, while the switched return is on
     - -21.6 to -24.4
   * - 17 to 20
     - overload, in the comparator's tail
     - -6.72, -2.02, -0.66, -0.34
   * - 21 to 26
     - overload, in the comparator's tail
     - -0.28 to -0.26
   * - 27 to 400
     - none
     - -0.26 to -0.22

The 15 fC event reads without a flag and within 2 % of full scale from 27 us after the 100 fC event, against
the goal of 100 us, and no trial gave a silent error. While the switched return is on, its slope moves the
shaper's baseline by about a quarter of full scale, so the level reads 24 % low, and it is back within 2 %
2 to 3 us after the comparator releases. The overload tail of 100 cycles therefore flags about 8 us of
readouts that were already right. The remaining -0.26 % is the Krummenacher return's undershoot while the
CSA comes back from the release level.

Count rate with Poisson arrivals
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each stream is 1000 events of 4.8 fC with Poisson spacings from Tcl's generator with seed 1, after one reset.
An event counts as read unflagged when it has its own edge and its readout carries neither pileup nor
overload. The record scans five rates, takes the rate at which 90 % of events read unflagged by linear
interpolation between the two that bracket it, and then runs one to five times that rate.

.. list-table::
   :header-rows: 1

   * - rate (kcps)
     - read alone without a flag
     - read as one with another event
     - read with pileup
     - read with overload
     - lost and flagged
     - silent errors
   * - 12.0
     - 933
     - 21
     - 43
     - 0
     - 3
     - 0
   * - 15.0
     - 897
     - 25
     - 60
     - 14
     - 4
     - 0
   * - 18.0
     - 868
     - 25
     - 61
     - 42
     - 4
     - 0
   * - 21.0
     - 831
     - 27
     - 81
     - 58
     - 3
     - 0
   * - 24.0
     - 808
     - 19
     - 89
     - 81
     - 3
     - 0
   * - 14.8 (one time)
     - 901
     - 23
     - 62
     - 10
     - 4
     - 0
   * - 29.5 (two times)
     - 754
     - 35
     - 94
     - 108
     - 9
     - 0
   * - 44.3 (three times)
     - 648
     - 42
     - 120
     - 167
     - 23
     - 0
   * - 59.0 (four times)
     - 578
     - 32
     - 149
     - 217
     - 24
     - 0
   * - 73.8 (five times)
     - 497
     - 37
     - 181
     - 249
     - 36
     - 0

Each row is out of 1000 events, and an event read with both flags is counted under overload. The share read
alone without a flag falls through 90 % at 14.8 kcps (93.3 % at 12 kcps, 89.7 % at 15 kcps), and the stream
at that rate read 90.1 %. At one to five times that rate no event was neither read nor flagged, and no
readout without a flag was more than 2.53 mV from its level alone, so no rate gave a silent error.

Below about 14 kcps the flags come from the timing windows alone, because a Poisson event has about 6 us of
neighbours (QUIET before its edge, the peak window and HOLD_GUARD after it) in which another event flags it.
Above that the mean signal current of 4.8 fC events passes the Krummenacher return of 70 pA, so the CSA
climbs to the overload level, the switched return brings it back to the release level in about 8 us, and the
events around each return are read with overload. Every event still gave a trigger edge of its own or
shared one, where the records of commit 618cee8 lost events without a flag at 20 kcps once the CSA had
reached its ceiling.
