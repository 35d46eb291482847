ginger-peak trigger: a 1 fC event fires the comparator, which is quiet before and released after
.include $ROOT/design/ginger_peak.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/leakage_check.spice

xbench in trigger out atest sample_a sample_b bleed_a bleed_b select_b atest_en csa_reset csa_fast
+ vdda vddd fixture ileak=1n

* 1 FC AT 2 US
iq in 0 pulse(0 {1e-15/20e-9} 2u 1n 1n 19n 1)

vsample_a sample_a 0 {vddd}
vbleed_a bleed_a 0 {vddd}
vsample_b sample_b 0 {vddd}
vbleed_b bleed_b 0 {vddd}
vselect_b select_b 0 0
vatest_en atest_en 0 0
vcsa_reset csa_reset 0 0
vcsa_fast csa_fast 0 0

.control
save trigger vddd xbench.xdut.xtrigger.fast
tran 2n 5u
meas tran rest max v(trigger) from=0.5u to=1.99u
meas tran fired max v(trigger) from=2u to=3u
meas tran after find v(trigger) at=5u
meas tran fast_rest find v(xbench.xdut.xtrigger.fast) at=1.9u
meas tran fast_peak min v(xbench.xdut.xtrigger.fast) from=2u to=3u
let half = v(vddd)[0] / 2
let faults = (rest gt half) + (fired lt half) + (after gt half)
let margin_mv = (fast_rest - fast_peak) * 1000
echo "fast_stage_1fc_mv = $&margin_mv"
echo "faults = $&faults"
.endc
.end
