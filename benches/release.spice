ginger-peak release: an event one clock after a cell is released is reported lost, and no stale level is read
.include $ROOT/design/ginger_peak.spice
.include $ROOT/benches/fixture.spice
.param third=16.403u

xbench in trigger over out atest sample_a sample_b bleed_a bleed_b select_b atest_en csa_held csa_held
+ vdda vddd fixture ileak=1n

* EVENTS: 10 FC AT 10 US INTO A, 20 FC AT 13 US INTO B, 5 FC ONE CLOCK AFTER THE TESTER RELEASES A
* The release time comes from the logic's fixed timing (tester conversion and read_done synchroniser),
* and the control block checks that the third event did land one clock after it.
iq in 0 pwl(0 0 10u 0 10.001u 0.5u 10.02u 0.5u 10.021u 0
+ 13u 0 13.001u 1u 13.02u 1u 13.021u 0
+ {third} 0 {third+1n} 0.25u {third+20n} 0.25u {third+21n} 0)

* the third event's time, for the checks below
vthird third_time 0 {third}

* RESET AND LOGIC
vreset rst_n 0 pwl(0 0 2u 0 2.001u {vddd})
vtest_mode test_mode 0 0
.include $ROOT/benches/sequencer_hookup.spice
.include $ROOT/benches/settled_start.spice

.control
save out strobe lost sample_a sample_b vddd third_time v.xbench.xdetector.vsense#branch
tran 20n 26u
meas tran leakage find i(v.xbench.xdetector.vsense) at=1u
let leakage_na = leakage * 1e9
echo "leakage_na = $&leakage_na"
if abs(leakage_na - 1) > 0.05
  echo "ERROR: the detector leaks $&leakage_na nA, 1 nA was asked"
  quit 1
end

* release of cell A after its read, against the third event
let half = v(vddd)[0] / 2
let third = v(third_time)[0]
meas tran released when v(sample_a)=half rise=1 from=12u
let release_to_event_ns = ($&third - released) * 1e9
echo "release_to_event_ns = $&release_to_event_ns"
if release_to_event_ns < 50 or release_to_event_ns > 150
  echo "ERROR: the third event comes $&release_to_event_ns ns after the release of cell A, not one clock"
  quit 1
end
meas tran lost_seen max v(lost) from=$&third to=26u
let lost_flagged = lost_seen gt half
echo "lost_flagged = $&lost_flagged"
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata release.dat v(out) v(strobe) v(sample_a) v(sample_b) v(lost)
.endc
.end
