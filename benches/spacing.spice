ginger-peak spacing: pairs of unequal events on both sides of every flag window, with the sequencer in the loop
.include $ROOT/design/ginger_peak.spice
.include $ROOT/benches/fixture.spice

xbench in trigger over out atest sample_a sample_b bleed_a bleed_b select_b atest_en csa_held csa_held
+ vdda vddd fixture ileak=1n

* Two events, and once both are held a slow return of their charge from the bench. The Krummenacher network
* would take about 0.4 ms for it, so without the return seven pairs would lift the CSA output past the
* overload level. The return ends 6 us before the next pair, when the shaper's baseline has settled.
.subckt pair in at=0 first=20 second=4 gap=2u
iq1 in 0 pulse(0 {first*1e-15/20n} {at} 1n 1n 19n 1)
iq2 in 0 pulse(0 {second*1e-15/20n} {at+gap} 1n 1n 19n 1)
iret in 0 pulse(0 {-(first+second)*1e-15/5u} {at+7u} 100n 100n 4.9u 1)
.ends

* ISOLATED LEVELS
xref20 in pair at=10u first=20 second=0 gap=1u
xref4 in pair at=28u first=4 second=0 gap=1u

* PAIRS EVERY 18 US
* At the merge window (1.0 us) and across QUIET (40 cycles) the large event comes first, so the small one
* rides its tail. Across the peak window's end (20 cycles) and HOLD_GUARD (25) the small one comes first,
* so the large one would raise the first cell's level.
xp1 in pair at=46u first=20 second=4 gap=1.0u
xp2 in pair at=64u first=4 second=20 gap=1.9u
xp3 in pair at=82u first=4 second=20 gap=2.1u
xp4 in pair at=100u first=4 second=20 gap=2.4u
xp5 in pair at=118u first=4 second=20 gap=2.6u
xp6 in pair at=136u first=20 second=4 gap=3.9u
xp7 in pair at=154u first=20 second=4 gap=4.1u

* RESET AND LOGIC
vreset rst_n 0 pwl(0 0 2u 0 2.001u {vddd})
vtest_mode test_mode 0 0
.include $ROOT/benches/sequencer_hookup.spice
.include $ROOT/benches/settled_start.spice

.control
save out strobe pileup overload lost v.xbench.xdetector.vsense#branch
tran 20n 176u 0 100n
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
wrdata spacing.dat v(out) v(strobe) v(pileup) v(overload) v(lost)
.endc
.end
