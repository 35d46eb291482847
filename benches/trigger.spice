ginger-peak trigger: 1 fC fires the comparator, and 30 fC gives exactly one edge
.include $ROOT/design/ginger_peak.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/leakage_check.spice

xbench in trigger over out atest sample_a sample_b bleed_a bleed_b select_b atest_en csa_reset csa_fast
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
save trigger vddd xbench.xdut.xtrigger.fast
* A 5 ns step limit halves the run against 2 ns, which gave the same 1 fC delay within 0.1 ns and the same
* 30 fC high time within 1 ns (scratch runs of mismatch sample 3 at typical over commit fc3af4f).
tran 5n 12u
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

echo "fast_stage_1fc_mv = $&fast_stage_1fc_mv"
echo "delay_1fc_ns = $&delay_1fc_ns"
echo "faults = $&faults"
echo "high_30fc_us = $&high_30fc_us"
echo "edges_30fc = $&edges_30fc"
echo "ended_low = $&ended_low"
.endc
.end
