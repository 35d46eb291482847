ginger-peak hysteresis: trip and release points of the trigger comparator against vth, with no charge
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

* VTH RAMP
* From its rest value vth climbs through the trip point at 0.2 mV/us and falls back through the release.
* Near its trip point the comparator takes a few hundred nanoseconds, which still adds a little to each point.
.control
save trigger vddd xbench.vbl xbench.vth
op
let vbl_value = v(xbench.vbl)
let vth_value = v(xbench.vth)
let vth_top = vbl_value + 4m
let vth_bottom = vbl_value - 8m
let top_at = 5u + (vth_top - vth_value) / 200
let bottom_at = top_at + (vth_top - vth_bottom) / 200
let stop_at = bottom_at + 1u
* the op plot's vectors are out of reach once the transient has its own plot
set vbl_value = "$&vbl_value"
set vth_value = "$&vth_value"
set top_at = "$&top_at"
set stop_at = "$&stop_at"
alter @v.xbench.vth_ref[pwl] = [ 0 $&vth_value 5u $&vth_value $&top_at $&vth_top $&bottom_at $&vth_bottom ]
tran 20n $stop_at
let half = v(vddd)[0] / 2
meas tran rest max v(trigger) from=1u to=5u
meas tran trip_at when v(trigger)=$&half rise=1 from=5u to=$top_at
meas tran release_at when v(trigger)=$&half fall=1 from=$top_at to=$stop_at
meas tran trip_vth find v(xbench.vth) at=$&trip_at
meas tran release_vth find v(xbench.vth) at=$&release_at
if rest gt half
  echo "ERROR: the comparator is high at rest"
  quit 1
end
let hysteresis_mv = (trip_vth - release_vth) * 1000
let offset_mv = ((trip_vth + release_vth) / 2 - $vbl_value) * 1000
let rest_margin_mv = (release_vth - $vth_value) * 1000
echo "hysteresis_mv = $&hysteresis_mv"
echo "offset_mv = $&offset_mv"
echo "rest_margin_mv = $&rest_margin_mv"
.endc
.end
