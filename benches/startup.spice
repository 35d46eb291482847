ginger-peak startup: supplies from zero, reset as the chip gives it, then a 15 fC event must read as when settled
.include $ROOT/design/ginger_peak.spice
.include $ROOT/benches/fixture.spice

.param powerup=1 event=490u

* With the configuration's 1e15 ohm node shunt, the settled reference below stopped with a timestep too small
* at 30.0004 us at typical, as the sequencer released the CSA's reset; with 1e14 ohm (30 fA at 3 V) it runs on.
.option rshunt=1e14

xbench in trigger over out atest sample_a sample_b bleed_a bleed_b select_b atest_en csa_reset csa_fast
+ vdda vddd fixture ileak=1n ramp={powerup}

* 15 FC AT 490 US, AFTER THE BASELINE HAS SETTLED
iq in 0 pulse(0 {15e-15/20e-9} {event} 1n 1n 19n 1)

* RESET AND LOGIC
* rst_n rises 10 us after the supplies are up, at 20 us. The sequencer then gives csa_reset, csa_fast and the
* cell controls, and its tester reads the event.
vreset rst_n 0 pwl(0 0 20u 0 20.001u {vddd})
vtest_mode test_mode 0 0
.include $ROOT/benches/sequencer_hookup.spice
xlogic d_clk d_trigger d_rst_n d_over d_read_done d_test_mode d_valid d_cell d_lost d_pileup d_overload
+ d_sample_a d_sample_b d_bleed_a d_bleed_b d_select_b d_atest_en d_csa_reset d_csa_fast d_strobe d_tester_read
+ chain_logic
.include $ROOT/build/chain_logic.spice
* The operating point is taken with the CSA in reset and fast mode, as the sequencer holds it while rst_n is low.
.ic v(xbench.csa_reset_pin)={vddd} v(xbench.csa_fast_pin)={vddd}

.control
save out strobe v.xbench.xdetector.vsense#branch
tran 100n 500u
meas tran leakage find i(v.xbench.xdetector.vsense) at=480u
let leakage_na = leakage * 1e9
echo "leakage_na = $&leakage_na"
if abs(leakage_na - 1) > 0.05
  echo "ERROR: the detector leaks $&leakage_na nA, 1 nA was asked"
  quit 1
end

* settled baseline just before the event, and the last time out was more than 1 mV from it
meas tran final find v(out) at=489u
let deviation = abs(v(out) - final)
meas tran last_off when deviation=1m cross=last from=0 to=489u
meas tran held find v(out) at=495u
let event_mv = (held - final) * 1000
let settle_us = last_off * 1e6
echo "event_mv = $&event_mv"

* SETTLED REFERENCE
* The same channel from its operating point, with the event 30 us after the sequencer takes events.
alterparam powerup=0
alterparam event=300u
reset
tran 100n 310u
meas tran reference_base find v(out) at=299u
meas tran reference_held find v(out) at=305u
let reference_mv = (reference_held - reference_base) * 1000
let startup_mv = tran1.event_mv
let error_pct = 100 * abs(startup_mv / reference_mv - 1)
let settled_us = tran1.settle_us
echo "reference_mv = $&reference_mv"
echo "error_pct = $&error_pct"

* A start-up that leaves the event more than 2% off its settled reading fails the figure, and so does a
* baseline at 489 us more than 1 mV from the settled run's, since the search for the last 1 mV excursion
* ends there.
let base_error_mv = abs(tran1.final - reference_base) * 1000
echo "base_error_mv = $&base_error_mv"
if error_pct > 2
  echo "ERROR: the 15 fC event after start-up reads $&startup_mv mV, settled $&reference_mv mV"
  let settled_us = 1e4
end
if base_error_mv > 1
  echo "ERROR: the baseline 489 us after power-up is $&base_error_mv mV from the settled run's"
  let settled_us = 1e4
end
echo "settle_us = $&settled_us"
.endc
.end
