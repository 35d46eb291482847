ginger-peak startup: supplies from zero, reset as the chip gives it, then a 15 fC event must read as when settled
.include $ROOT/design/ginger_peak.spice
.include $ROOT/benches/fixture.spice

.param powerup=1 event=1450u

xbench in trigger out atest sample_a sample_b bleed_a bleed_b select_b atest_en csa_reset csa_fast
+ vdda vddd fixture ileak=1n ramp={powerup}

* 15 FC AT 1450 US, AFTER THE BASELINE HAS SETTLED
iq in 0 pulse(0 {15e-15/20e-9} {event} 1n 1n 19n 1)

* RESET AND CONTROLS
* rst_n rises 10 us after the supplies are up, at 20 us. The sequencer then holds csa_reset for 10 us and
* csa_fast for 50 us (its Icarus test and the gate-netlist test check both windows), and these sources give
* the same edges. The logic itself is not simulated here: with its 10 MHz clock the 1.5 ms run did not finish
* in 30 minutes.
* The reference run starts settled, with no reset and the cells tracking from its operating point.
vcsa_reset csa_reset 0 pwl(0 0 1u {vddd*powerup} 30u {vddd*powerup} 30.005u 0)
vcsa_fast csa_fast 0 pwl(0 0 1u {vddd*powerup} 70u {vddd*powerup} 70.005u 0)
vsample_a sample_a 0 pwl(0 {vddd*(1-powerup)} 1u {vddd} {event+2u} {vddd} {event+2.005u} 0)
vbleed_a bleed_a 0 pwl(0 {vddd*(1-powerup)} 1u {vddd} {event+0.3u} {vddd} {event+0.305u} 0)
vsample_b sample_b 0 pwl(0 {vddd*(1-powerup)} 1u {vddd})
vbleed_b bleed_b 0 pwl(0 {vddd*(1-powerup)} 1u {vddd})
vselect_b select_b 0 0
vatest_en atest_en 0 0

.control
save out v.xbench.xdetector.vsense#branch
tran 100n 1460u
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
meas tran held find v(out) at=1455u
let event_mv = (held - final) * 1000
let settle_us = last_off * 1e6
echo "event_mv = $&event_mv"

* SETTLED REFERENCE
alterparam powerup=0
alterparam event=60u
reset
tran 100n 70u
meas tran reference_base find v(out) at=59u
meas tran reference_held find v(out) at=65u
let reference_mv = (reference_held - reference_base) * 1000
let startup_mv = tran1.event_mv
let error_pct = 100 * abs(startup_mv / reference_mv - 1)
let settled_us = tran1.settle_us
echo "reference_mv = $&reference_mv"
echo "error_pct = $&error_pct"

* A start-up that leaves the event more than 2% off its settled reading fails the figure.
if error_pct > 2
  echo "ERROR: the 15 fC event after start-up reads $&startup_mv mV, settled $&reference_mv mV"
  let settled_us = 1e4
end
echo "settle_us = $&settled_us"
.endc
.end
