ginger-peak shaping: time from the charge arriving to the peak of the shaper output
.include $ROOT/design/ginger_peak.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/leakage_check.spice

xbench in trigger out atest sample_a sample_b bleed_a bleed_b select_b atest_en csa_reset csa_fast
+ vdda vddd fixture ileak=1n

* 15 FC AT 1 US, CENTRED AT 1.01 US
iq in 0 pulse(0 {15e-15/20e-9} 1u 1n 1n 19n 1)

* BOTH CELLS TRACK
vsample_a sample_a 0 {vddd}
vbleed_a bleed_a 0 {vddd}
vsample_b sample_b 0 {vddd}
vbleed_b bleed_b 0 {vddd}
vselect_b select_b 0 0
vatest_en atest_en 0 0
vcsa_reset csa_reset 0 0
vcsa_fast csa_fast 0 0

.control
save xbench.xdut.shaped
tran 2n 4u
meas tran peak_at max_at v(xbench.xdut.shaped) from=1u to=4u
let peaking_time_us = (peak_at - 1.01e-6) * 1e6
echo "peaking_time_us = $&peaking_time_us"
.endc
.end
