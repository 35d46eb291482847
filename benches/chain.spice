ginger-peak chain: four events through the whole channel with the sequencer and a slow tester
.include $ROOT/design/ginger_peak.spice
.include $ROOT/benches/fixture.spice

xbench in trigger over out atest sample_a sample_b bleed_a bleed_b select_b atest_en csa_held csa_held
+ vdda vddd fixture ileak=1n

* EVENTS: 2 FC AT 10 US, 30 FC AT 20 US, 15 FC AT 25 US, 10 FC AT 35 US
* The channel starts settled, and the sequencer takes events from 5 us after rst_n rises.
iq in 0 pwl(0 0 10u 0 10.001u 0.1u 10.02u 0.1u 10.021u 0
+ 20u 0 20.001u 1.5u 20.02u 1.5u 20.021u 0
+ 25u 0 25.001u 0.75u 25.02u 0.75u 25.021u 0
+ 35u 0 35.001u 0.5u 35.02u 0.5u 35.021u 0)

* RESET AND LOGIC
vreset rst_n 0 pwl(0 0 2u 0 2.001u {vddd})
vtest_mode test_mode 0 0
.include $ROOT/benches/sequencer_hookup.spice
.include $ROOT/benches/settled_start.spice

.control
* The hold nodes carry the extracted peak detector's flat names, so the deck needs its layout
save out strobe valid cell lost pileup xbench.xdut.xpeak.xcella_hold xbench.xdut.xpeak.xcellb_hold v.xbench.xdetector.vsense#branch
tran 20n 46u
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
wrdata chain.dat v(out) v(strobe) v(xbench.xdut.xpeak.xcella_hold) v(xbench.xdut.xpeak.xcellb_hold) v(valid) v(cell) v(lost) v(pileup)
meas tran lost_flag max v(lost)
meas tran pileup_flag max v(pileup)
.endc
.end
