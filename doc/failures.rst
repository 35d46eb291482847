Design failures
===============

Each note gives what was seen, its cause and the fix. Figures come from the runs named in each note.

Level shifter that never switched
---------------------------------

The first level shifter held its output low at every corner and drew microamperes at rest. The junction
areas were written as ``as=0.34u``, which ngspice reads as 0.34 mm2, so every drain carried a huge junction.
We now write areas with the ``p`` suffix (square micrometres) and perimeters with ``u``. After the change the
shifter switched in 1.5 ns (typical), 2.2 ns (slow_cold) and 1.3 ns (fast_hot) with no static current,
in a scratch transient of the shifter alone.

Floating injection pad
----------------------

The first fixture left the tester side of the injection pad open, so the operating point found a singular
matrix at the internal node of Cinj. The fixture now drives the pad through 50 ohm from a 0 V tester source.

CSA latched at its operating point
----------------------------------

In the whole channel the operating point failed every stepping method, and ngspice's transient operating
point settled in a second, latched state: the input near 2.26 V, the CSA output near 0 V and the
compensation node near 0 V, with the compensation device fully on. Every transistor bench then read nothing
(the first transfer run at typical gave -0.0006 mV/fC). The CSA with the bias cell alone converged only from
``.nodeset`` values and source stepping.

Integrator windup in the leakage loop
-------------------------------------

In the first CSA the integrator of the leakage loop slewed during each event. Because the compensation
device has a far larger transconductance than the return pair, a few millivolts on the compensation node
moved the CSA baseline by tens of millivolts: 18 mV low 700 us after 15 fC and 49 mV low 700 us after
30 fC, in a scratch transient of the CSA alone at typical.

Start-up stuck at 5 nA
----------------------

With the first CSA the fast-settle mode did not settle the compensation node within its 40 us at 5 nA, and
the CSA output went to its top rail by 300 us and stayed there. At 1 nA the baseline was still 4 mV off at
0.9 ms. The fast mode left the compensation device about 200 pA short of the leakage at 5 nA, and the slow
mode corrects that at only about 7 mV/ms on the compensation node.

Clock counted twice through the logic bridge
--------------------------------------------

The first co-simulation of the sequencer gave every time window at half its length. The ``adc_bridge``
between the analog clock and the logic gives an unknown level between its two thresholds, and a clock
going 0, x, 1 clocked every flop twice. The co-simulation wrapper now keeps each input at its last known
level, and the bridges use one threshold at half of vddd.
