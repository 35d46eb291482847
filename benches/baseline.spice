ginger-peak baseline: output baseline at 10 pA and 5 nA of leakage, each checked with a 15 fC event
.include $ROOT/design/ginger_peak.spice
.include $ROOT/benches/fixture.spice
.param leak=10p
* gmin across the leakage junction would add 2.6 pA, a quarter of the 10 pA asked
.option gmin=1e-15

xbench in trigger over out atest sample_a sample_b bleed_a bleed_b select_b atest_en csa_reset csa_fast
+ vdda vddd fixture ileak={leak}

* 15 FC AT 2 US INTO CELL A, HELD FROM 4 US
iq in 0 pulse(0 {15e-15/20e-9} 2u 1n 1n 19n 1)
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
alterparam leak=10p
reset
op
let applied_na = i(v.xbench.xdetector.vsense) * 1e9
echo "leakage_low_na = $&applied_na"
if abs(applied_na / 0.01 - 1) > 0.05
  echo "ERROR: the detector leaks $&applied_na nA, 0.01 nA was asked"
  quit 1
end
set baseline_low = "$&v(out)"
tran 5n 6.5u
meas tran held find v(out) at=6u
set event_low = "$&held"

alterparam leak=5n
reset
op
let applied_na = i(v.xbench.xdetector.vsense) * 1e9
echo "leakage_high_na = $&applied_na"
if abs(applied_na / 5 - 1) > 0.05
  echo "ERROR: the detector leaks $&applied_na nA, 5 nA was asked"
  quit 1
end
set baseline_high = "$&v(out)"
tran 5n 6.5u
meas tran held find v(out) at=6u
set event_high = "$&held"

* the shift only counts when both leakages still read 15 fC within 20%
let event_low_mv = ($event_low - $baseline_low) * 1000
let event_high_mv = ($event_high - $baseline_high) * 1000
echo "event_low_mv = $&event_low_mv"
echo "event_high_mv = $&event_high_mv"
let shift_mv = abs($baseline_high - $baseline_low) * 1000
if abs(event_low_mv / 300 - 1) > 0.2 or abs(event_high_mv / 300 - 1) > 0.2
  echo "ERROR: a 15 fC event does not read 300 mV within 20% at one of the leakages"
  let shift_mv = 1000
end
echo "shift_mv = $&shift_mv"
.endc
.end
