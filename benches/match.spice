ginger-peak match: held levels of cells A and B for 15 fC, each from the same settled baseline
.include $ROOT/design/ginger_peak.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/leakage_check.spice
.param use_b=0

xbench in trigger over out atest sample_a sample_b bleed_a bleed_b select_b atest_en csa_reset csa_fast
+ vdda vddd fixture ileak=1n

* 15 FC AT 2 US INTO THE CHOSEN CELL, HELD FROM 4 US; THE OTHER CELL TRACKS
iq in 0 pulse(0 {15e-15/20e-9} 2u 1n 1n 19n 1)
vsample_a sample_a 0 pwl(0 {vddd} 4u {vddd} 4.002u {use_b*vddd})
vbleed_a bleed_a 0 pwl(0 {vddd} 2.3u {vddd} 2.302u {use_b*vddd})
vsample_b sample_b 0 pwl(0 {vddd} 4u {vddd} 4.002u {(1-use_b)*vddd})
vbleed_b bleed_b 0 pwl(0 {vddd} 2.3u {vddd} 2.302u {(1-use_b)*vddd})
vselect_b select_b 0 {use_b*vddd}
vatest_en atest_en 0 0
vcsa_reset csa_reset 0 0
vcsa_fast csa_fast 0 0

.control
save out
tran 5n 6.5u
meas tran held_a find v(out) at=6u
alterparam use_b=1
reset
tran 5n 6.5u
meas tran held_b find v(out) at=6u
let cell_difference_mv = abs(tran1.held_a - tran2.held_b) * 1000
echo "cell_difference_mv = $&cell_difference_mv"
.endc
.end
