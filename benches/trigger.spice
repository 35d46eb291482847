ginger-peak trigger: 1 fC fires the comparator, 30 fC gives one edge, and a slow vth ramp gives the hysteresis
.include $ROOT/design/ginger_peak.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/leakage_check.spice

xbench in trigger out atest sample_a sample_b bleed_a bleed_b select_b atest_en csa_reset csa_fast
+ vdda vddd fixture ileak=1n

* 1 FC AT 2 US, 30 FC AT 6 US
iq in 0 pwl(0 0 2u 0 2.001u 50n 2.02u 50n 2.021u 0
+ 6u 0 6.001u 1.5u 6.02u 1.5u 6.021u 0)

vsample_a sample_a 0 {vddd}
vbleed_a bleed_a 0 {vddd}
vsample_b sample_b 0 {vddd}
vbleed_b bleed_b 0 {vddd}
vselect_b select_b 0 0
vatest_en atest_en 0 0
vcsa_reset csa_reset 0 0
vcsa_fast csa_fast 0 0

.control
save trigger vddd xbench.vbl xbench.vth xbench.xdut.xtrigger.fast
tran 2n 12u
let half = v(vddd)[0] / 2

* 1 FC
meas tran rest max v(trigger) from=0.5u to=1.99u
meas tran fired max v(trigger) from=2u to=3u
meas tran after find v(trigger) at=5u
meas tran fast_rest find v(xbench.xdut.xtrigger.fast) at=1.9u
meas tran fast_peak min v(xbench.xdut.xtrigger.fast) from=2u to=3u
meas tran fired_at when v(trigger)=$&half rise=1 from=2u to=3u
let faults = (rest gt half) + (fired lt half) + (after gt half)
let fast_stage_1fc_mv = (fast_rest - fast_peak) * 1000
let delay_1fc_ns = (fired_at - 2.01e-6) * 1e9

* 30 FC
meas tran high_from when v(trigger)=$&half rise=1 from=6u to=12u
meas tran high_until when v(trigger)=$&half fall=last from=6u to=12u
meas tran end_level find v(trigger) at=12u
let high_30fc_us = (high_until - high_from) * 1e6
let above = v(trigger) gt half
let points = length(above)
let steps = above[1,points-1] - above[0,points-2]
let window = time[1,points-1] gt 6u
let rising = (steps gt 0.5) * window
let edges_30fc = floor(mean(rising) * (points - 1) + 0.5)
let ended_low = end_level lt half

meas tran base_vbl find v(xbench.vbl) at=1.9u
meas tran base_vth find v(xbench.vth) at=1.9u
echo "fast_stage_1fc_mv = $&fast_stage_1fc_mv"
echo "delay_1fc_ns = $&delay_1fc_ns"
echo "faults = $&faults"
echo "high_30fc_us = $&high_30fc_us"
echo "edges_30fc = $&edges_30fc"
echo "ended_low = $&ended_low"
set vbl_value = "$&base_vbl"
set vth_value = "$&base_vth"

* HYSTERESIS
* vth climbs through the trip point at 0.2 mV/us and falls back through the release. The figures include the
* comparator's delay at that rate, so they read somewhat high.
alter @iq[pwl] = [ 0 0 1u 0 ]
alter @v.xbench.vth_ref[pwl] = [ 0 $vth_value 5u $vth_value 135u 0.715 265u 0.68 ]
tran 20n 265u
let half = v(vddd)[0] / 2
meas tran trip_at when v(trigger)=$&half rise=1 from=5u to=135u
meas tran release_at when v(trigger)=$&half fall=1 from=135u to=265u
meas tran trip_vth find v(xbench.vth) at=$&trip_at
meas tran release_vth find v(xbench.vth) at=$&release_at
let hysteresis_mv = (trip_vth - release_vth) * 1000
let offset_mv = ((trip_vth + release_vth) / 2 - $vbl_value) * 1000
let rest_margin_mv = (release_vth - $vth_value) * 1000
echo "hysteresis_mv = $&hysteresis_mv"
echo "offset_mv = $&offset_mv"
echo "rest_margin_mv = $&rest_margin_mv"
.endc
.end
