ginger-peak overload: single events up to 400 us after 100 fC, with the sequencer in the loop
.include $ROOT/design/ginger_peak.spice
.include $ROOT/benches/fixture.spice

xbench in trigger over out atest sample_a sample_b bleed_a bleed_b select_b atest_en csa_held csa_held
+ vdda vddd fixture ileak=1n

* EVENTS
* Isolated 15 and 5 fC first, 100 fC at 50 us, then single events 10 to 400 us after it. The Krummenacher
* return of about 60 pA takes back only about 25 fC in 400 us, so the later events are few and small enough
* that they never lift the CSA output to the overload level by themselves.
.subckt event in at=0 charge=15
iq in 0 pwl(0 0 {at} 0 {at+1n} {charge*1e-15/20n} {at+20n} {charge*1e-15/20n} {at+21n} 0)
.ends
xref15 in event at=10u charge=15
xref5 in event at=25u charge=5
xover in event at=50u charge=100
xe10 in event at=60u charge=5
xe20 in event at=70u charge=5
xe40 in event at=90u charge=15
xe100 in event at=150u charge=5
xe250 in event at=300u charge=5
xe400 in event at=450u charge=15

* RESET AND LOGIC
vreset rst_n 0 pwl(0 0 2u 0 2.001u {vddd})
vtest_mode test_mode 0 0
.include $ROOT/benches/sequencer_hookup.spice
.include $ROOT/benches/settled_start.spice

.control
save out strobe pileup overload lost over xbench.xdut.csa_out v.xbench.xdetector.vsense#branch
* A 100 ns step limit reads every event within 0.1 mV of a 50 ns limit, with the same recovery and the same
* comparator times (typical, the clean-clone run of commit 8c75292 against a single-bench run), in about half
* the time.
tran 100n 458u
meas tran leakage find i(v.xbench.xdetector.vsense) at=1u
let leakage_na = leakage * 1e9
echo "leakage_na = $&leakage_na"
if abs(leakage_na - 1) > 0.05
  echo "ERROR: the detector leaks $&leakage_na nA, 1 nA was asked"
  quit 1
end
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata overload.dat v(out) v(strobe) v(pileup) v(overload) v(lost)

* OVERLOAD COMPARATOR AFTER 100 FC
* CSA output above its baseline where the comparator lets go, and how long it stays high
meas tran csa_base find v(xbench.xdut.csa_out) at=9u
meas tran over_rise when v(over)=0.5 rise=1 from=50u
meas tran over_fall when v(over)=0.5 fall=1 from=50u
meas tran csa_release find v(xbench.xdut.csa_out) at=$&over_fall
let release_mv = (csa_release - csa_base) * 1000
let over_delay_us = (over_rise - 50u) * 1e6
let over_us = (over_fall - 50u) * 1e6
echo "release_mv = $&release_mv"
echo "over_delay_us = $&over_delay_us"
echo "over_us = $&over_us"
.endc
.end
