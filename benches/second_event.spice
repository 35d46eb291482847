ginger-peak second event: 1.5 us after 30 fC it must be flagged pileup, 3 us after it is read from the other cell
.include $ROOT/design/ginger_peak.spice
.include $ROOT/benches/fixture.spice

xbench in trigger over out atest sample_a sample_b bleed_a bleed_b select_b atest_en csa_reset csa_fast
+ vdda vddd fixture ileak=1n

* EVENTS: 30 FC AT 260 US AND 2 FC AT 261.5 US, 30 FC AT 280 US AND 5 FC AT 283 US
iq in 0 pwl(0 0 260u 0 260.001u 1.5u 260.02u 1.5u 260.021u 0
+ 261.5u 0 261.501u 0.1u 261.52u 0.1u 261.521u 0
+ 280u 0 280.001u 1.5u 280.02u 1.5u 280.021u 0
+ 283u 0 283.001u 0.25u 283.02u 0.25u 283.021u 0)

* RESET AND LOGIC
vreset rst_n 0 pwl(0 0 2u 0 2.001u {vddd})
vtest_mode test_mode 0 0
.include $ROOT/benches/sequencer_hookup.spice

.control
save out strobe pileup lost vddd v.xbench.xdetector.vsense#branch
tran 20n 296u
meas tran leakage find i(v.xbench.xdetector.vsense) at=1u
let leakage_na = leakage * 1e9
echo "leakage_na = $&leakage_na"
if abs(leakage_na - 1) > 0.05
  echo "ERROR: the detector leaks $&leakage_na nA, 1 nA was asked"
  quit 1
end
meas tran pileup_seen max v(pileup) from=261.5u to=264u
meas tran lost_seen max v(lost) from=259u to=296u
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
