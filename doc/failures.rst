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

The leakage network was rebuilt. The compensation device is now an NMOS follower from vdda, so its gate at
rest (0 V) leaves it off and the latched state cannot hold, and the pA nodes use small single diodes. The
whole channel's operating point now converges by dynamic gmin stepping with no ``.nodeset``.

Integrator windup in the leakage loop
-------------------------------------

In the first CSA the integrator of the leakage loop slewed during each event. Because the compensation
device has a far larger transconductance than the return pair, a few millivolts on the compensation node
moved the CSA baseline by tens of millivolts: 18 mV low 700 us after 15 fC and 49 mV low 700 us after
30 fC, in a scratch transient of the CSA alone at typical. The integrator now stops while the output is well
above the reference, and its pA nodes are small. The scratch run of the rebuilt CSA gave -2.2 mV at worst
after 30 fC at 1 nA and -5.45 mV at 5 nA, still over 5 mV there.

Start-up stuck at 5 nA
----------------------

With the first CSA the fast-settle mode did not settle the compensation node within its 40 us at 5 nA, and
the CSA output went to its top rail by 300 us and stayed there. At 1 nA the baseline was still 4 mV off at
0.9 ms. The fast mode left the compensation device about 200 pA short of the leakage at 5 nA, and the slow
mode corrects that at only about 7 mV/ms on the compensation node. The rebuilt CSA keeps Is fixed in both
modes and uses a separate fast integrator, held on by an internal ramp for about 126 us after csa_fast falls.
Its scratch start-up runs were within 0.3 mV of the final baseline at 0.3 ms at 1 nA and 5 nA.

Clock counted twice through the logic bridge
--------------------------------------------

The first co-simulation of the sequencer gave every time window at half its length. The ``adc_bridge``
between the analog clock and the logic gives an unknown level between its two thresholds, and a clock
going 0, x, 1 clocked every flop twice. The co-simulation wrapper now keeps each input at its last known
level, and the bridges use one threshold at half of vddd.

Bias noise copied into the input branch
---------------------------------------

The first noise run of the whole channel gave 424 e- at typical. The CSA's 225 uA input-branch source mirrors
a 10 uA diode 22.5 times, so it copied the diode's noise into the input branch. A 1 nF test capacitor on that
gate line brought a scratch run to 203 e-. The gate line now has a 600 kohm rppd and a 10 pF gate capacitor
(about 25 kHz), and the noise bench gave 239.6 e- at typical.

Trigger held too long at slow_cold
----------------------------------

With a 0.1 us fast stage a 30 fC step kept the comparator over threshold for 0.88 us at slow_cold, against
0.9 us allowed, in a scratch run of the trigger comparator. The fast stage now has 0.08 us time constants
(0.59, 0.70 and 0.48 us at typical, slow_cold and fast_hot).

Logic co-simulation too slow and out of step
--------------------------------------------

With the sequencer's RTL co-simulated in Icarus through d_cosim, ngspice had to stop at every clock edge.
The chain bench ran at about 25 s per microsecond of the channel, and after a rejected timestep Icarus
reported time reversal. The benches now run the synthesised sequencer and tester as XSPICE gates, generated
by benches/logic_netlist.tcl from the same RTL. The chain bench then ran 296 us in about 2 minutes, and an
own test checks the gate netlist's event times against the RTL's windows.

Hold cells in hold at the logic's start
---------------------------------------

The logic's flops start at 0, so at the operating point every cell was in hold with no DC path on its hold
node, and the operating point failed. The benches with logic now take the operating point with the control
pins held at the reset state by ``.ic``, which is what the sequencer drives while rst_n is low.

Events read low during the CSA's fast mode
------------------------------------------

The first chain run read 26.8, 458.7, 137.0 and 127.2 mV for 2, 30, 15 and 10 fC. The events came 8 us after
csa_fast fell, while the CSA's fast integrator was still on, and it returned the output during the pulse.
The sequencer now takes events only from 250 us after rst_n, and the chain bench sends its events from 260 us.

Timestep stall at the release of a cell
---------------------------------------

With 1 ns edges from the logic bridges the chain bench stopped with a timestep too small at a cell's bleed
node when the cell was released. The bridges now give 5 ns edges, as a core-supply driver into the wire to the
level shifters, and a ``signoff sim`` run of the chain bench at typical read 42.3, 607.6, 303.3 and 200.4 mV for
2, 30, 15 and 10 fC.

Read-buffer loop without an operating point
-------------------------------------------

The stability bench measures the read buffer with the cell in hold, where the hold node has no DC path. With
a 1 Tohm anchor to the cell input the operating point still failed in the whole channel. The anchor is now
1 Gohm, a pole near 80 Hz with the hold capacitor, far below the buffer's 76 MHz crossover.

Second event read high
----------------------

An event of 5 fC 3 us after a 30 fC event is read from the other cell as intended, but it reads 120.9 mV, 21%
over 100 mV, because it sits on the tail of the first pulse. This is a property of the shaping, not a fault
of the logic, so the own rows judge the pileup flag and the number of readouts, and the level is printed.

Peaking time over the window at slow_cold
-----------------------------------------

With time constants of 0.485 us the shaping bench gave 1.030, 1.229 and 0.855 us at typical, slow_cold and
fast_hot (the first whole sign-off run), so slow_cold missed the 1.2 us limit. The amplifiers add about 60 ns,
three times the plan's 20 ns. The capacitors now set 0.464 us, which centres the spread in the window.

Open failures
-------------

These were seen in the CI run of commit d7bd35c and are not mended yet. Each stands in signoff/pending.

- CSA headroom at slow_cold. Gain reads 13.9 mV/fC, nonlinearity 3.3% and pileup 13.9% at ss, 2.7 V, -20 C.
  The CSA's cascode device between the folding node and the high-impedance node sits in triode from the
  baseline there (folding node near 1.71 V), so steps compress as the output rises. One re-bias of the cascode
  gate broke the operating point and was reverted.
- No operating point for the chain bench at slow_cold, with the control pins held at the logic's reset state.
  Every stepping method and the transient operating point fail. The cause is not found yet.
- No operating point at mismatch seed 3 (typical) in the match and trigger benches, in the same way. The cause
  is not found yet.
- Trigger offset. In the 16-seed trigger row, 3 seeds fail: the comparator is high at rest or misses 1 fC,
  so the offset of the fast stage and comparator together is larger than the 1 mV rms planned against an
  11 mV threshold. Larger input pairs or more fast-stage gain are the candidates.
