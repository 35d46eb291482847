* Test fixture around ginger_peak: supplies, references, detector and pad loads
.include $ROOT/benches/detector.spice

.subckt fixture in trigger out atest sample_a sample_b bleed_a bleed_b select_b atest_en
+ csa_reset csa_fast vdda vddd ileak=1n vth_offset=11m
* SUPPLIES
vsupply_a supply_a 0 {vdd}
rsupply_a supply_a vdda 1
vsupply_d supply_d 0 {vddd}
rsupply_d supply_d vddd 1

* REFERENCES
* ibias comes from the chip's reference mirror, a current source with finite output resistance
iref vdda ibias 10u
rref vdda ibias 10meg
vbl_ref vbl_ref 0 0.7
rbl vbl_ref vbl 1k
cbl vbl 0 10p
vth_ref vth_ref 0 {0.7 - vth_offset}
rth vth_ref vth 1k
cth vth 0 10p

* DETECTOR AND INJECTION PAD
xdetector in 0 detector ileak={ileak}
vinject inject 0 0
* the asked leakage as a voltage, for the check below
vleakage_asked leakage_asked 0 {ileak}
rinject inject inject_pad 50

* CONTROLS FROM THE CORE SUPPLY LOGIC
rc1 sample_a sample_a_pin 1k
rc2 sample_b sample_b_pin 1k
rc3 bleed_a bleed_a_pin 1k
rc4 bleed_b bleed_b_pin 1k
rc5 select_b select_b_pin 1k
rc6 atest_en atest_en_pin 1k
rc7 csa_reset csa_reset_pin 1k
rc8 csa_fast csa_fast_pin 1k

xdut in inject_pad ibias vbl vth out atest trigger sample_a_pin sample_b_pin bleed_a_pin bleed_b_pin
+ select_b_pin atest_en_pin csa_reset_pin csa_fast_pin vdda vddd 0 ginger_peak

* PAD AND INPUT LOADS
cout out 0 10p
catest atest 0 10p
ctrigger trigger 0 10f
.ends

* CSA OPERATING POINT
* The CSA has a second, latched solution (out low, in near 1.9 V), so the operating point starts from the working one.
.nodeset v(in)=0.70 v(xbench.xdut.csa_out)=0.576 v(xbench.xdut.xcsa.hz)=1.36 v(xbench.xdut.xcsa.fold)=2.32
+ v(xbench.xdut.xcsa.gc)=2.63 v(xbench.xdut.xcsa.ksr)=1.0 v(xbench.xdut.xcsa.ksb)=1.0 v(xbench.xdut.xcsa.nda)=0.75
+ v(xbench.xdut.xcsa.nbd)=0.75 v(xbench.xdut.xcsa.nba)=0.75
