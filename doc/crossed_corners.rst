Crossed corners
===============

The locked corners pair slow devices with cold, low supply and wcs passives, and fast devices with hot, high
supply and bcs passives. We also ran each block's shortest bench once, outside CI, at the crossings that
those corners leave out:

=============  =======  ======  ===========  ==========  ========
crossing       process  supply  temperature  passives    vddd
=============  =======  ======  ===========  ==========  ========
slow_hot       ss       2.7 V   85 C         wcs         1.08 V
fast_cold_low  ff       2.7 V   -20 C        bcs         1.08 V
typical_wcs    tt       3.3 V   27 C         wcs         1.2 V
typical_bcs    tt       3.3 V   27 C         bcs         1.2 V
=============  =======  ======  ===========  ==========  ========

benches/crossed_corners.toml adds these corners to the channel's configuration, and ``make crossed`` runs
the shaping (shaper), transfer (CSA, shaper, peak detector and output buffer), pileup (CSA), trigger
(trigger comparator, 16 seeds), droop (peak detector at 85 C) and power (bias) benches there. The droop
rows run at 85 C at every crossing, as in the locked configuration.

Before the mend
---------------

The first cut (commit f5a34af) gave these figures in the same runs. Misses are marked.

=====================  =================  =================  ===============  ===============
row                    slow_hot           fast_cold_low      typical_wcs      typical_bcs
=====================  =================  =================  ===============  ===============
gain, mV/fC            14.60 (missed)     21.93              18.40            22.33
nonlinearity, %        2.73 (missed)      0.59               0.023            0.045
peaking time, us       1.214 (missed)     0.795 (missed)     1.187            0.806
pileup, %              14.15 (missed)     14.77 (missed)     0.053            0.359
droop at 85 C, mV      0.071              0.012              0.088            0.011
power, mW              1.82               1.85               2.33             2.33
trigger, faulty seeds  6 of 16 (missed)   3 of 16 (missed)   4 of 16 and one  3 of 16 and one
                                                             with no          with no
                                                             operating point  operating point
                                                             (missed)         (missed)
=====================  =================  =================  ===============  ===============

The CSA compressed at 2.7 V whatever the process (its input cascode was referred to ground), the passive
peaking time spread 1.52 to 1 against a window of 1.5 to 1, and the trigger's offset was near its
threshold distance.

After the mend
--------------

``make crossed`` on commit 3a7e219 (the design of the sign-off run in the README) gave:

=====================  =============  =============  ==================  =============
row                    slow_hot       fast_cold_low  typical_wcs         typical_bcs
=====================  =============  =============  ==================  =============
gain, mV/fC            18.43          22.47          18.50               22.48
nonlinearity, %        0.118          0.141          0.075               0.183
trim code chosen       0              3              0                   3
peaking time, us       1.172          0.860          1.147               0.872
pileup, %              0.017          0.294          0.032               0.293
droop at 85 C, mV      0.104          0.013          0.100               0.012
power, mW              1.84           1.87           2.35                2.35
trigger, faulty seeds  0 of 16        0 of 16        0 of 15, seed 3     0 of 16
                                                     has no operating
                                                     point (missed)
one edge for 30 fC     1              1              1                   1
30 fC high, us         0.703          0.455          0.695               0.453
=====================  =============  =============  ==================  =============

The shaping bench chooses the trim code at 27 C for the crossing's process and passives, and then measures at
the crossing's temperature. At wcs the lowest code (1.147 to 1.150 us at 27 C) is already chosen, so the
trim has no step left below it there, and slow_hot keeps 2.3% of room under 1.2 us.

Seed 3 at typical_wcs still has no operating point in the trigger bench. With the hysteresis device xh2
removed the same deck converges, rests 8.8 mV from the threshold and fires on 1 fC with no fault, so the
comparator is not bistable at rest there. The operating-point search is caught in the comparator's
positive-feedback loop, the mechanism that seeds 13 and 14 of the first cut showed with vth at 0.67 V.

The trigger bench now starts its operating-point search from the idle comparator (a nodeset of its decision
node at 0 V). Rerun at typical_wcs alone with all 16 seeds (``signoff sim benches/crossed_corners.toml
trigger --corner typical_wcs`` on commit 0c2a1a7), every seed converged and none had a fault: 1 fC fired
the comparator with 19.2 to 24.2 mV at the fast stage, and 30 fC gave one edge, high for 0.660 to
0.726 us. The other three crossings were not run again.
