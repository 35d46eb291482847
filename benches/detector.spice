* CdZnTe pixel model for the benches
* The leakage is a junction reverse-biased from the detector's bias, so it makes 2qI shot noise and keeps
* flowing while the chip is unpowered. XTI = 0 and EG = 0 keep its current at every temperature, and
* vsense lets each bench print and check what it applied.
.subckt detector in vss ileak=1n
cdet in vss 2p
vsense in cathode 0
dleak bias cathode dleak area={ileak/1n}
vbias bias vss -2
.model dleak d(is=1n n=1 xti=0 eg=0 cjo=0 bv=1000)
.ends
