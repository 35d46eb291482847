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

CSA compressed at slow_cold
---------------------------

The first CSA read 13.9 mV/fC with 3.3% nonlinearity at slow_cold (CI run of commit d7bd35c). An
operating-point run of the input branch (``csa_margins`` bench) showed 44 mV of saturation margin on the
cascode xmp2 and 95 mV on the sink xmn3 at rest. The cascode gate was referred to ground through the bias
stack, so the folding node fell with the supply to 1.71 V, while the high-impedance node sat at vref plus
the follower's VGS with body effect. The cascode gate now comes from a diode to vdda, vref is 0.33 V, the
follower is wider and the sinks are low-density devices. The folding node sits at 2.29 V at slow_cold, and
every input-branch device keeps at least 153 mV from baseline to +0.7 V of CSA output there (table below,
from ``signoff sim ... csa_margins`` at each corner).

======  ==========  ==========  ==========
device  slow_cold   typical     fast_hot
======  ==========  ==========  ==========
xm1     2117, 2117  2649, 2649  2873, 2873
xmp1    184, 179    217, 213    251, 247
xmp2    994, 153    1656, 815   2034, 1188
xmn4    663, 663    485, 485    275, 275
xmn3    160, 160    171, 171    182, 182
======  ==========  ==========  ==========

Margins are vds minus vdsat in mV, at rest and at the worst point up to +0.7 V of CSA output. The follower's sink xmfsk has 112 mV at fast_hot and is not part of the
input branch.

No operating point in reset at slow_cold
----------------------------------------

With csa_reset high the output is tied to the input at 0.78 V, which put the high-impedance node at 1.65 V
under a folding node at 1.71 V. The cascode was deep in triode, the loop had no gain and every stepping
method failed in a scratch operating point of the first cut. The headroom fix above mends it, and the chain
bench converges at slow_cold with no ``.nodeset``.

Park level with a short compensation device
-------------------------------------------

Shortening the compensation device xmc for its noise (1u/2u in a first trial) made the reset operating
point fail at slow_cold, because the compensation node was parked 0.23 V above its settled level. xmc is
now 0.5u/10u and the park stack three times wider, so the park is within 4 mV (slow_cold) and 17 mV
(typical) of the settled level.

Fast leakage loop ringing after reset
-------------------------------------

With the short compensation device the chain at slow_cold read 21.5, 219.1, 59.2 and 16.2 mV. In a scratch
waveform the CSA output fell to 0 V after reset, the compensation node followed and the fast loop rang from
57 to 135 us, so the fast integrator let go at the wrong level. The long device's gate capacitance had been
the loop's proportional path. A 50 fF MIM capacitor from the compensation node to the input (xcgc) now
gives it, and the chain at slow_cold read 39.7, 555.1, 278.8 and 184.3 mV.

Input branch still moving after start-up
----------------------------------------

With the new bias filters the startup bench stopped at slow_cold with a timestep too small at 152 us. A
400 us scratch run showed the CSA output drifting 82 mV after the fast integrator let go, because the
filters start from 0 V and were still moving the input device's VGS by about 1.4 mV (49 pA through xmc).
Switches now bypass the three filters while csa_fast is high, and the startup bench settled in 56.3 us
with the event within 0.004% of its settled value at slow_cold.

Cascode NMOS near triode at fast_hot
------------------------------------

Degenerating xmn3 left xmn4 with 49 mV of margin at fast_hot, and with the same sizes the stability bench at
slow_cold fell into a wrong transient operating point for the leakage loop (loop gain at most 7.5e-6, so no
margin was printed). xmncn is now 1u/3u, which gives xmn4 275 mV at fast_hot.

Noise over budget
-----------------

The first cut read 238.7 e- at typical and 249.6 e- at fast_hot. The per-device breakdown (``make
noise-breakdown``) placed the 81 e- that the first estimate had not placed in the cascode and mirror bias
lines (xmn2 34.5, xmp1 30.9, xmnb 24.1, xmpd1 22.9 e- and the bias cell's mirrors near 25 e- each), the
return path (xmoa, xmra, xmrb, xmtr, 9 to 17 e- each), the tracking hold cells (about 25 e-) and xmn3
(14 e-). The CSA now has a 50 pF MIM filter on the mirror gate line with a degenerated mirror, filtered
cascode and sink gate lines, a compensation device near 2qI and an input device of 400u/1u. The shaper has
halved resistors, doubled capacitors, 4u/4u amplifier loads and a filtered bias line. The remaining
shaper noise is mostly stage 2's amplifier above the shaping band, and longer 4u/8u loads made it worse
(147 e- for the shaper alone in a scratch run).

Trigger comparator too slow with long wide loads
------------------------------------------------

With comparator loads of 2u/8u and an output device of 4u/8u, 1 fC no longer fired the trigger at typical
although the fast stage went 11 mV past the threshold, because the extra gate capacitance on c1 and c2
slowed the first stage. Narrow long loads (1u/4u, output device 2u/4u) trip on 1 fC in 109 ns, and all 16
typical seeds give no fault.

Fast stage margin with long loads
---------------------------------

With 4u/8u loads and the old 12u compensation capacitor the fast stage had 47.0 deg at 23.6 MHz (typical),
as the long loads' mirror pole sat near the crossover. A 16u capacitor with a 12u nulling resistor gives
72.9, 72.3 and 73.7 deg at typical, slow_cold and fast_hot (stability bench, trigger_fast loop).

Operating point lost to the hysteresis loop
-------------------------------------------

With vth at 0.67 V, seed 14 of the first cut had no operating point, although a DC continuation from
0.689 V found one smooth branch with the comparator low. Without the hysteresis device the operating point
converged, so the stepping methods were caught in the comparator's positive-feedback loop. With the new
comparator all 16 seeds converge at 0.67 V (scratch trigger bench, typical). Seed 3 of the first cut failed
for the plain reason that its comparator rested inside its hysteresis, 0.4 mV from the threshold, which the
lower offset removes.

Comparator switching and the timestep
-------------------------------------

In the first whole ``signoff run`` of the reworked channel, outside CI, two of the 16 trigger seeds stopped
with a timestep too small while a 0.2 mV/us ramp of vth took the comparator through its trip point. A
transfer run at typical with the hold cells' tail cut (below) stopped the same way at the moment 1 fC fired
the comparator, and the same deck finished with a 5 fF capacitor on the comparator's output node or with a
lower gmin, so the failure is a numerical one at the comparator's regeneration. The comparator now carries
the wire estimates on c1, c2 and hit that it lacked, and the hysteresis is measured in its own bench at
0.2 mV/us at the three corners only, so the mismatch runs of the trigger bench no longer ramp.

Overshoot after extraction
--------------------------

The first drawn peak detector held 1.3171 V against 1.3036 V on the schematic, and the chain read 55.7 mV
for 2 fC at typical. Removing one net's parasitics at a time showed that the gate and drive nodes of the
one-way charging path cause it. Placing those devices and their trunks nearest each other brought the
chain back to 42.2 mV.

Charging tail read as signal at fast_hot
----------------------------------------

On the extracted peak detector the chain at fast_hot read 50.0 mV for 2 fC against the 48 mV that 20% of
20 mV/fC allows. A scratch run showed the hold node 2.5 mV over the shaper's peak at the peak and still
rising 2.7 mV more over the next 1.2 us, while the diode-connected mirrors of the one-way path discharged
their gates through their own falling subthreshold current. A 1:2 charging mirror (first attempt) cut the
overshoot by 3.8 mV but moved the tracking baseline 39 mV at slow_cold. A 100 nA source that pulls the
charging device's gate to vdda (xmtc) now ends the charge within tens of nanoseconds of the peak. The
transfer bench's offset fell from 3.6 to 1.0 mV at fast_hot, and 2 fC reads 44.7 mV there.

Stale layout drawn over
-----------------------

A second ``make layout`` loaded the previous ``.mag`` and drew the new placement on top, and LVS then
found every port shorted to the substrate. The script now deletes the old cell first.

DRC errors of the first layout
------------------------------

The first layout had two DRC errors: Metal2 minimum area at the gate strips of the 0.45 um devices (mended
with a 0.2 by 0.8 um pad) and a via to the guard strap outside its Metal5 on the mirrored side (mended by
drawing the strap from the correct end).

Level shifter in the drawn block
--------------------------------

The peak detector's configuration could not resolve the level_shifter subcircuit from the block's own
schematic, and a list of two schematic files is refused. The level shifter is listed as a second cell
with no layout. A hold bench that included the output buffer's file pulled in the schematic level shifter
and was then judged on the schematic, so the bench writes the buffer's follower devices out itself.

Pileup shown with the wrong cell
--------------------------------

The first sequencer kept one pileup flag for the channel and cleared it at every read. The sequencer bench
around the channel model (``make sequencer-bench``, a scratch run before the bench was committed) found the
case in which that misleads: cell A holds an event, cell B takes the next one, and a third event falls on
cell B's peak while the tester reads cell A. The flag then came with cell A's clean level and was cleared by
that read, so cell B's piled level (207.1 mV) was read with no flag. Each cell now keeps its own pileup bit,
set when an event falls on its peak and cleared when it is released, and the pileup pin shows the bit of the
cell on the mux. lost stays one flag for the events since the previous read. The directed Icarus test has a
case for this order, and the same bench run has no failure since.

Start-up with the logic in the loop
-----------------------------------

The first startup deck with the sequencer's gates in the loop (a 50 ns step limit to 1.5 ms, with the CSA of
that time) had not finished after 30 minutes and was stopped, and the startup bench then drove csa_reset,
csa_fast and the cells from sources with the sequencer's windows. The same hookup with the present CSA and a
100 ns step limit runs the 1.46 ms start-up and its 310 us settled reference in 3.2 minutes at typical, so
the startup bench now runs the logic: 53.9, 56.3 and 71.3 us at typical, slow_cold and fast_hot, with the
15 fC event after start-up within 0.007 % of its settled reading (``signoff sim`` of the startup bench,
scratch runs on commit 726c998). Which of the two changes made the difference was not run.

Model without the hold cell's overshoot
---------------------------------------

The first model of the hold cell followed its input's peak exactly, and the model bench gave 1.74 % of
agreement at typical against the 2 % limit. The extracted cell overshoots its input's peak by 2.7 mV on
250 mV in peak mode. The model's hold cell now scales its rise in peak mode by a fitted gain (1.0156 at
typical), and the agreement is 0.637 % at typical, 0.153 % at slow_cold and 1.131 % at fast_hot (``make
model-transfer`` on commit 618cee8, outside CI; sign-off run 399e7f4 printed the same 0.637 % at typical).

Logic fault that left no figure
-------------------------------

In sign-off run 399e7f4 the planted logic fault (a peak window of 2 cycles) was not counted as caught. Under
the patch the directed sequencer test stopped with a fatal error before the bench around the model ran, so
the row sequencer_bench had no figure, and signoff takes a row with no figure as an error, not a failure.
The bench command now runs the directed test with +figures, which prints its counts and leaves the exit
status at 0, and a time-out of the model bench is counted as a failure and printed. A scratch run of the
command on a patched copy printed failures = 112, and the clean-clone CI runs of commits 51b8abb and
7687bf0 counted the fault as caught. The directed test still fails CI on its own as a test step.

Operating point caught in the comparator's hysteresis
-----------------------------------------------------

At the crossing tt, 3.3 V, 27 C with passives wcs (``make crossed`` on commit 3a7e219), mismatch seed 3
of the trigger bench had no operating point. The same deck with the hysteresis device xh2 removed converged,
rested 8.8 mV from the threshold and fired on 1 fC, so the comparator was not bistable there and the
operating-point search was caught in its positive-feedback loop. The trigger bench now starts the search
from the idle comparator with a nodeset of its decision node at 0 V, and all 16 seeds at that crossing
converge with no fault (see the crossed-corner record).

Released cell still high at the end of its recovery
---------------------------------------------------

A released cell tracks for RECOVER_CYCLES before it may take an event, and that time must cover its bleed
from the largest level it can hold. The recover bench (``signoff sim ... recover`` on the working tree over
commit b6fe976) held 1.61 V above the baseline at typical and took 1.81 us to come back within 1 mV, 1.66 us
at fast_hot from 1.61 V and 1.21 us at slow_cold from 1.07 V, the most that cell holds there. With the
trigger's latency of up to 0.35 us, an event taken after 20 cycles (2.0 us) could have found the cell
0.16 us short of the baseline. RECOVER_CYCLES is now 25 (2.5 us), and the recover bench is an own row.

Trigger-noise bench with its noise in the wrong band
----------------------------------------------------

The first trigger-noise bench injected a seeded current at the CSA input, sized so that the comparator input
carried the 743 uV rms that .noise gives. The CSA integrates a current and the fast stage differentiates the
result, so most of that rms lay far below the fast stage's band: a 1.65 us stretch carried only 360 uV, and
events met a slowly wandering threshold. The noise is now a seeded voltage through 50 fF to the input, as
series noise would be, and the stretch carries 700 uV. The first such source stepped the voltage at once,
which drove an impulse into the input and stopped a seed's transient with a timestep too small. The source
now reaches the capacitor through 100 kohm, so each step has a 5 ns edge.

Trigger that misses 0.6 fC
--------------------------

With the threshold 11 mV below vbl, a 0.6 fC event gave no trigger edge even without noise (scratch runs of
the trigger bench with 0.6 fC on the working tree over commit b6fe976). At typical the fast stage fell
12.7 mV from a rest 10.3 mV above the threshold, only 2.4 mV past it at the peak of a pulse with 80 ns time
constants. At slow_cold the fast stage gives 19.2 mV/fC, so 0.6 fC passes the threshold by 1.2 mV. Three
attempts are recorded in the pending list:

- as built (10 uA comparator tail, 10 uA output stage, 0.1 uA hysteresis): no edge at typical;
- tail doubled and the hysteresis current raised to 0.15 uA to keep 1.45 to 1.65 mV of hysteresis: no
  edge at any corner;
- tail and output stage both doubled: an edge at typical (149 ns) and fast_hot (101 ns), none at slow_cold,
  and the hysteresis fell to 0.89 mV at fast_hot.

The cause is the threshold against the fast stage's gain at slow_cold, which puts 11 mV at 0.57 fC there,
not the comparator's speed or its noise, so the comparator was left as built.

Timestep stops with the overload comparator in the channel
----------------------------------------------------------

In the clean-clone run of commit e1f0d5e, benches that passed before stopped with a timestep too small:
shaping at slow_cold (its transient operating point), startup at fast_hot 30 us after the supplies rise,
hysteresis at slow_cold as the comparator trips on its slow ramp, and trigger_noise at typical. Each stop
came back when its bench was run again alone. The same run gave no stability figure at all, because the
stability script builds its decks from a list of design files that lacked overload_comparator.

Earlier, while the return path's enable was coupled at DC, the operating-point search met the comparator
high with the bias lines collapsed and never found the settled state, so the enable is coupled through
100 fF with a 20 pA sink. That node and the return device's source are held only by picoamperes, and we
take them for the cause of the stops, though no run has shown it. The channel's simulations now carry
``rshunt=1e15`` (3 fA at 3 V on every node, far under every pA current) in the configuration's spice
options, and the stability script lists the comparator. Single-bench runs on the working tree of commit
d5cc489 then gave peaking_time 1.137 us at slow_cold, startup 54.1 us at typical (71.3 us at fast_hot with
the shunt in that deck alone), trigger_hysteresis 1.450 mV at slow_cold, trigger_noise_1fc 0 at typical,
flags_spacing 0 at fast_hot, and every stability row at typical (csa 78.6 deg, shaper 53.6, hold 71.1,
leakage loop 78.1, trigger 72.8). The whole sign-off has not been run with the shunt. The baseline bench at slow_cold still loses its operating point
with the shunt, so its stretch row has no figure there and is listed in the pending list.

Operating point lost through the overload comparator's hysteresis
-----------------------------------------------------------------

In the clean-clone run of commit fc3af4f, the stability bench at slow_cold found no operating point for the
CSA loop at 1 nA (gmin stepping, source stepping and the transient operating point all failed) and ran into
signoff's 30 minute limit, and the baseline bench at slow_cold found none at 5 nA. Scratch operating points
of the stability deck at slow_cold (on the working tree over fc3af4f) converged in about 30 s with the
comparator's output to the CSA replaced by a 0 V source, with its release switch held off, or with that
switch driven by an inverter of its own; nodesets on the compensation gate (1.55 and 1.75 V) and on the
comparator's decision node did not help. The release switch took its gate from csa_return, so the
comparator's hysteresis loop ran through the net that enables the CSA's return. It now has an inverter of
its own. With that alone the stability bench at slow_cold still lost the operating point of the shaper's
first loop in one scratch run and of the leakage loop at 1 nA in another. Both converged once the search
started from the idle state of both comparators, whose hysteresis loops are latches, but the shaper's second
loop and the unbroken channel at 10 pA still lost their search with that start. The stability bench now
solves the unbroken channel at 1 nA first, starts its solutions at 10 pA and 5 nA from that one, and starts
every tracking loop's search from the unbroken solution at its leakage: in a single-bench run at slow_cold on
the working tree every loop then found its operating point in 4 to 6 s, the hold loop in 48 s, and all five
stability rows were met (csa 77.1 deg, shaper 55.5, hold 70.8, leakage loop 80.2, trigger 72.2).

A sign-off run of that working tree, with the idle start of both comparators in the fixture, then lost the
operating point at slow_cold in nine other benches (transfer, shaping, pileup, noise, piled, trigger,
hysteresis, csa_margins, test_mode), each falling back to the transient operating point after minutes. On
the transfer bench's first operating point at slow_cold (scratch copies of that run): the design as built
failed with both starts and with none, and converged with the trigger's start alone; the earlier comparator,
with the release switch on csa_return, converged with no start; with gmin stepped down by a factor of two in
place of ten, the design as built converged with no start and with the trigger's start, and failed with the
overload comparator's start. The search is that sensitive to its path. The configuration now steps gmin by
two (``gminfactor=2`` in its spice options), the fixture starts only the trigger comparator idle, and the
baseline bench's operating point at 5 nA and slow_cold, which no start had mended, converged in a scratch
copy with the factor of two alone. The clean-clone run named in the README shows whether every bench finds
its operating point at every corner.

Channel benches that spent their time in start-up
-------------------------------------------------

The same clean-clone run took 51 minutes for the channel's spec step on 8 cores, against 30 for the whole of
CI. signoff starts the runs in the order of the rows that use them, so the event-flag rows, last in the
configuration, started after 23 minutes, and the overload and spacing benches then ran 17 and more than 18
minutes at slow_cold. Every bench with the sequencer in the loop spent 250 us in the chip's start-up before
its first event. These benches now start from the settled operating point with the CSA's reset and fast pins
held low, and the sequencer's start-up windows set to a few cycles (benches/settled_start.spice), so their
events come 250 us earlier; the startup bench alone keeps the chip's start-up. That bench now ends at
500 us in place of 1.46 ms, and checks that its baseline at 489 us is within 1 mV of the settled run's.

Timestep stop at the release of the CSA reset
---------------------------------------------

In the same run the spacing bench at typical stopped with a timestep too small at 12.0004 us, as the
sequencer released the CSA's reset. A scratch copy of that run stopped at the same point with the 1e15 ohm
node shunt, and ran on to 16 us, where the scratch runs ended, without it or with a 1e14 ohm shunt. The spacing bench now starts settled and
no longer releases the reset; the startup bench still does. In the clean-clone run of commit 8c75292 the
startup bench's settled reference at typical stopped the same way at 30.0004 us, where the sequencer
released the reset, and so did a scratch copy of that reference alone; with a 1e14 ohm shunt (30 fA at 3 V)
or none it ran on, while 10 ns bridge edges in place of 5 ns did not help. The same run's trigger-noise
bench stopped at its first event (2 us) at typical and slow_cold, and its scratch copies behaved alike:
stopped with 1e15 ohm, ran on with 1e14 ohm or none. Both decks now set a 1e14 ohm shunt of their own, and
single-bench runs of both met their rows at every corner (startup 54.1 to 71.3 us; trigger_noise_1fc 0).

Operating point of the test-mode bench at slow_cold
---------------------------------------------------

In the same run the test-mode bench found no operating point at slow_cold with gmin stepped by two. Scratch
copies of its operating point converged with steps of 1.5 or 3, and not with the trigger comparator's idle
start removed or with a 1e14 ohm shunt. The deck now steps gmin by 1.5, and a single-bench run met its three
rows at every corner (20.64 to 20.70 mV/fC).

