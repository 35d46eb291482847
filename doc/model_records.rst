Long records on the model
=========================

These records are too long for CI, so they run on the real-number model of the channel. Both were made on
commit 618cee8, whose circuits, model and sequencer are those of the figures below, and neither gates CI.

Transfer at the three corners
-----------------------------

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

Count rate with Poisson arrivals
--------------------------------

``make model-rate`` runs the sequencer, its tester and the model at the typical fit with Poisson arrivals
from seed 1. Every event is sorted as the sequencer bench sorts it. A 20 fC event read alone first sets the
gain, and a readout counts as wrong when it is more than 3 mV plus 2 % from the level that the sum of the
CR-RC2 pulses predicts.

.. list-table::
   :header-rows: 1

   * - stream
     - events
     - read
     - piled and flagged
     - lost and flagged
     - read wrong, no flag
     - merged into the pulse before, no flag
     - neither read nor flagged
   * - 1 kcps of 4.8 fC
     - 150
     - 148
     - 2
     - 0
     - 0
     - 0
     - 0
   * - 5 kcps of 4.8 fC
     - 400
     - 392
     - 2
     - 0
     - 3
     - 3
     - 0
   * - 20 kcps of 4.8 fC
     - 1000
     - 128
     - 4
     - 0
     - 4
     - 2
     - 862
   * - 5 kcps of 1 to 30 fC
     - 400
     - 262
     - 2
     - 0
     - 10
     - 3
     - 123

The piled count holds both events of each pile-up. The events merged into the pulse before came while the
trigger was still high from the event before them, less than about 0.9 us after it, so they gave no edge
and their charge was held as part of the earlier event's level. That is the channel's resolving time, and
no flag can show it. The readouts counted wrong at 1 and 5 kcps are the levels that took such a merged
event.

The 20 kcps stream and the mixed stream fail. Their mean signal currents, 96 pA and about 78 pA, exceed
the Krummenacher return current (72 pA in the typical fit), so the CSA output climbs to its ceiling, where
an event gives no step and no trigger edge. At 20 kcps the excess of 24 pA on 100 fF climbs about 0.24 V
a millisecond and reaches the 1.60 V ceiling after about 6.7 ms, or 130 events, which fits the 128 events
read. The climb itself was not plotted. This is the rate limit that the architecture sets, about 14 kcps of
140 keV photons, and the overload flag that would show it is later work. Below the limit (1 and 5 kcps of
4.8 fC, 4.8 and 24 pA) every event was read or flagged apart from the merged ones.
