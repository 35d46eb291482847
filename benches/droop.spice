ginger-peak droop: change of the held level at out over 100 us of hold
.include $ROOT/design/ginger_peak.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/leakage_check.spice

xbench in trigger over out atest sample_a sample_b bleed_a bleed_b select_b atest_en csa_reset csa_fast
+ vdda vddd fixture ileak=1n

* 30 FC AT 2 US INTO CELL A, HELD FROM 4 US
iq in 0 pulse(0 {30e-15/20e-9} 2u 1n 1n 19n 1)
vsample_a sample_a 0 pwl(0 {vddd} 4u {vddd} 4.002u 0)
vbleed_a bleed_a 0 pwl(0 {vddd} 2.3u {vddd} 2.302u 0)
vsample_b sample_b 0 {vddd}
vbleed_b bleed_b 0 {vddd}
vselect_b select_b 0 0
vatest_en atest_en 0 0
vcsa_reset csa_reset 0 0
vcsa_fast csa_fast 0 0

.control
save out
tran 20n 106u
meas tran start find v(out) at=6u
meas tran end find v(out) at=106u
let droop_mv = abs(end - start) * 1000
echo "droop_mv = $&droop_mv"
.endc
.end
