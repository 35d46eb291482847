ginger-peak power: idle power from both supplies, from a transient
.include $ROOT/design/ginger_peak.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/leakage_check.spice

xbench in trigger over out atest sample_a sample_b bleed_a bleed_b select_b atest_en csa_reset csa_fast
+ vdda vddd fixture ileak=1n

vsample_a sample_a 0 {vddd}
vbleed_a bleed_a 0 {vddd}
vsample_b sample_b 0 {vddd}
vbleed_b bleed_b 0 {vddd}
vselect_b select_b 0 0
vatest_en atest_en 0 0
vcsa_reset csa_reset 0 0
vcsa_fast csa_fast 0 0

.control
save v.xbench.vsupply_a#branch v.xbench.vsupply_d#branch xbench.supply_a xbench.supply_d
tran 10n 10u
meas tran current_a avg i(v.xbench.vsupply_a) from=5u to=10u
meas tran current_d avg i(v.xbench.vsupply_d) from=5u to=10u
let power_mw = -(current_a * v(xbench.supply_a)[0] + current_d * v(xbench.supply_d)[0]) * 1000
let analog_current_ua = -current_a * 1e6
echo "analog_current_ua = $&analog_current_ua"
echo "power_mw = $&power_mw"
.endc
.end
