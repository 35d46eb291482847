ginger-peak test mode: three tester steps on inject through Cinj, read from cell A and atest
.include $ROOT/design/ginger_peak.spice
.include $ROOT/benches/fixture.spice

* At slow_cold this deck's operating-point search failed with gmin stepped down by two at a time (the
* configuration's choice) and converged with steps of 1.5.
.option gminfactor=1.5

* STEPS OF 40, 300 AND 600 MV: 2, 15 AND 30 FC AT 10, 30 AND 50 US
* The channel starts settled, and the sequencer takes events from 5 us after rst_n rises.
xbench in trigger over out atest sample_a sample_b bleed_a bleed_b select_b atest_en csa_held csa_held
+ vdda vddd fixture ileak=1n inject_at=10u inject_gap=20u inject1=40m inject2=300m inject3=600m

* RESET AND LOGIC
vreset rst_n 0 pwl(0 0 2u 0 2.001u {vddd})
vtest_mode test_mode 0 {vddd}
.include $ROOT/benches/sequencer_hookup.spice
.include $ROOT/benches/settled_start.spice

.control
save out atest strobe cell v.xbench.xdetector.vsense#branch
tran 20n 56u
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
wrdata test_mode.dat v(out) v(atest) v(strobe) v(cell)
.endc
.end
