Noise breakdown
===============

The channel's noise is an estimate from ``.noise`` at the shaper output, with the detector at 2 pF and 1 nA
and the CSA's reset and fast mode off. The clocked parts of the channel are silent in this estimate. The
table gives each device's part of the ENC, referred to the input through the shaper's peak response to
1 fC. Devices add in squares. The table comes from ``make noise-breakdown CORNER=typical`` and
``make noise-breakdown CORNER=slow_cold`` on the schematic of commit 3a7e219, which printed 170.8 e- at
typical and 175.0 e- at slow_cold, the worst of the three corners. The devices add up to ngspice's own total
within 0.01 e- at both corners, and a lone rppd gave 4kT/R within 0.01% at both.

========================  ===========  =============  ============================================
device                    typical e-   slow_cold e-   what it is
========================  ===========  =============  ============================================
detector leakage          87.5         95.8           shot noise of 1 nA, the floor
csa xmc                   86.2         93.1           compensation device, near 2qI of 1 nA
csa xm1                   58.3         52.2           input device, 400u/1u, white and 1/f
shaper xa2 (all)          69.2         68.2           stage-2 amplifier, mostly above the band
shaper xa1 (all)          33.3         30.5           stage-1 amplifier
shaper resistors          33.8         32.5           xrd, xr1, xr2 and xr3
csa xmp1, xrs1            30.2         25.3           input-branch source and its degeneration
csa return path           27.6         31.9           xmoa, xmra, xmrb and xmtr (Krummenacher)
csa xrnf, xrpf            25.1         21.7           bias filter resistors
csa xmn1                  14.2         12.9           cascode bias sink
peak detector (all)       24.3         24.4           tracking hold cells
bias cell (all)           10.4         9.9
total                     170.8        175.0
========================  ===========  =============  ============================================

Each line with several devices is the root sum of squares of those of its devices that the run printed
(5 e- or more). The first cut gave 238.7 e- at typical. Its compensation device (112 e-, mostly induced gate noise of a 100 um long gate), the
600 kohm filter resistor and MOS capacitor on the input branch's mirror (88 and 77 e-) and the shaper
amplifiers' short loads were the main terms, and the bias lines of the cascode and mirrors carried the 81 e-
that the first estimate had not placed.

The stretch figure of 150 e- is out of reach while the detector's own shot noise and a compensation device
at 2qI already give 123 e- at typical. The next step would be a passive pole at the shaper output to cut
stage 2's noise above the band, with the time constants centred again.
