ginger-peak second event: 1.5 us after 30 fC it must be flagged pileup, 3 us after it is read from the other cell
.include $ROOT/design/ginger_peak.spice
.include $ROOT/benches/fixture.spice

xbench in trigger over out atest sample_a sample_b bleed_a bleed_b select_b atest_en csa_held csa_held
+ vdda vddd fixture ileak=1n

* EVENTS: 30 FC AT 10 US AND 2 FC AT 11.5 US, 30 FC AT 30 US AND 5 FC AT 33 US
iq in 0 pwl(0 0 10u 0 10.001u 1.5u 10.02u 1.5u 10.021u 0
+ 11.5u 0 11.501u 0.1u 11.52u 0.1u 11.521u 0
+ 30u 0 30.001u 1.5u 30.02u 1.5u 30.021u 0
+ 33u 0 33.001u 0.25u 33.02u 0.25u 33.021u 0)

* RESET AND LOGIC
vreset rst_n 0 pwl(0 0 2u 0 2.001u {vddd})
vtest_mode test_mode 0 0
.include $ROOT/benches/sequencer_hookup.spice
.include $ROOT/benches/settled_start.spice

.control
save out strobe pileup lost vddd v.xbench.xdetector.vsense#branch
tran 20n 46u
meas tran leakage find i(v.xbench.xdetector.vsense) at=1u
let leakage_na = leakage * 1e9
echo "leakage_na = $&leakage_na"
if abs(leakage_na - 1) > 0.05
  echo "ERROR: the detector leaks $&leakage_na nA, 1 nA was asked"
  quit 1
end
meas tran pileup_seen max v(pileup) from=11.5u to=14u
meas tran lost_seen max v(lost) from=9u to=46u
let pileup_flagged = pileup_seen gt 0.5 * v(vddd)[0]
let lost_flagged = lost_seen gt 0.5 * v(vddd)[0]
echo "pileup_flagged = $&pileup_flagged"
echo "lost_flagged = $&lost_flagged"
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata second_event.dat v(out) v(strobe)
.endc
.end
