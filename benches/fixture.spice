* Test fixture around ginger_peak: supplies, references, detector and pad loads
.include $ROOT/benches/detector.spice

.subckt fixture in trigger over out atest sample_a sample_b bleed_a bleed_b select_b atest_en
+ csa_reset csa_fast vdda vddd ileak=1n vth_offset=11m ramp=0 ptrim=1
+ inject_at=1 inject_gap=20u inject1=0 inject2=0 inject3=0
* SUPPLIES
* ramp=1 brings supplies and references up from zero in 10 us, as at power-up
vsupply_a supply_a 0 pwl(0 {vdd*(1-ramp)} 10u {vdd})
rsupply_a supply_a vdda 1
vsupply_d supply_d 0 pwl(0 {vddd*(1-ramp)} 10u {vddd})
rsupply_d supply_d vddd 1

* REFERENCES
* ibias comes from the chip's reference mirror, a current source with finite output resistance
iref vdda ibias pwl(0 {10u*(1-ramp)} 10u 10u)
rref vdda ibias 10meg
vbl_ref vbl_ref 0 pwl(0 {0.7*(1-ramp)} 10u 0.7)
rbl vbl_ref vbl 1k
cbl vbl 0 10p
vth_ref vth_ref 0 pwl(0 {(0.7-vth_offset)*(1-ramp)} 10u {0.7-vth_offset})
rth vth_ref vth 1k
cth vth 0 10p

* DETECTOR AND INJECTION PAD
xdetector in 0 detector ileak={ileak}
* The tester's three falling steps on inject, inject1 to inject3 volts, each draw Cinj times the step from
* the input as a detector's electrons would
vinject inject 0 pwl(0 0 {inject_at} 0 {inject_at+20n} {-inject1} {inject_at+inject_gap} {-inject1}
+ {inject_at+inject_gap+20n} {-inject1-inject2} {inject_at+2*inject_gap} {-inject1-inject2}
+ {inject_at+2*inject_gap+20n} {-inject1-inject2-inject3})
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

* STATIC PEAKING TRIM
* code 1 centres the typical corner
vptrim0 ptrim0 0 {vddd*(ptrim-2*floor(ptrim/2))}
vptrim1 ptrim1 0 {vddd*floor(ptrim/2)}

xdut in inject_pad ibias vbl vth out atest trigger over sample_a_pin sample_b_pin bleed_a_pin bleed_b_pin
+ select_b_pin atest_en_pin csa_reset_pin csa_fast_pin ptrim0 ptrim1 vdda vddd 0 ginger_peak

* PAD AND INPUT LOADS
cout out 0 10p
catest atest 0 10p
ctrigger trigger 0 10f
cover over 0 10f
.ends

* The trigger comparator rests low, and its hysteresis loop can hold the operating-point search in the other
* state, so every deck with the fixture starts the search from the idle comparator. The same start for the
* overload comparator made the search fail at slow_cold in the transfer bench, so it has none.
.nodeset v(xbench.xdut.xtrigger.hit)=0
