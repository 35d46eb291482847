ginger-peak startup: supplies from zero, reset as the chip gives it, then a 15 fC event must read right
.include $ROOT/design/ginger_peak.spice
.include $ROOT/benches/fixture.spice

xbench in trigger out atest sample_a sample_b bleed_a bleed_b select_b atest_en csa_reset csa_fast
+ vdda vddd fixture ileak=1n ramp=1

* 15 FC AT 1450 US, AFTER THE BASELINE HAS SETTLED
iq in 0 pulse(0 {15e-15/20e-9} 1450u 1n 1n 19n 1)

* RESET AND LOGIC
* rst_n stays low until 10 us after the supplies are up, as the chip's power-on reset gives it
vreset rst_n 0 pwl(0 0 20u 0 20.01u {vddd})
.include $ROOT/benches/sequencer_hookup.spice

.control
save out strobe v.xbench.xdetector.vsense#branch
tran 50n 1500u
meas tran leakage find i(v.xbench.xdetector.vsense) at=1400u
let leakage_na = leakage * 1e9
echo "leakage_na = $&leakage_na"
if abs(leakage_na - 1) > 0.05
  echo "ERROR: the detector leaks $&leakage_na nA, 1 nA was asked"
  quit 1
end

* settled baseline just before the event, and the last time out was more than 1 mV from it
meas tran final find v(out) at=1449u
let deviation = abs(v(out) - final)
meas tran last_off when deviation=1m cross=last from=0 to=1449u
meas tran held max v(out) from=1453u to=1460u
let event_mv = (held - final) * 1000
let settle_us = last_off * 1e6
echo "event_mv = $&event_mv"
* A start-up that leaves the channel unable to read the event fails the figure.
if abs(event_mv / 300 - 1) > 0.2
  echo "ERROR: the 15 fC event after start-up reads $&event_mv mV"
  let settle_us = 1e4
end
echo "settle_us = $&settle_us"
.endc
.end
