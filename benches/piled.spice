ginger-peak piled: 15 fC on a CSA output raised about 0.5 V by earlier events, against 15 fC alone
.include $ROOT/design/ginger_peak.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/leakage_check.spice
.param earlier=25

xbench in trigger over out atest sample_a sample_b bleed_a bleed_b select_b atest_en csa_reset csa_fast
+ vdda vddd fixture ileak=1n

* EVENTS AT 2, 12 AND 22 US
* The Krummenacher return takes about 0.7 ms for 50 fC, so the CSA output is still raised at 22 us while the
* shaper has long returned.
iq1 in 0 pulse(0 {earlier*1e-15/20e-9} 2u 1n 1n 19n 1)
iq2 in 0 pulse(0 {earlier*1e-15/20e-9} 12u 1n 1n 19n 1)
iq3 in 0 pulse(0 {15e-15/20e-9} 22u 1n 1n 19n 1)

* A TRACKS, PEAKS FROM 22.3 US AND HOLDS AT 24 US; B TRACKS
vsample_a sample_a 0 pwl(0 {vddd} 24u {vddd} 24.002u 0)
vbleed_a bleed_a 0 pwl(0 {vddd} 22.3u {vddd} 22.302u 0)
vsample_b sample_b 0 {vddd}
vbleed_b bleed_b 0 {vddd}
vselect_b select_b 0 0
vatest_en atest_en 0 0
vcsa_reset csa_reset 0 0
vcsa_fast csa_fast 0 0

.control
save out xbench.xdut.csa_out
tran 5n 26u
meas tran csa_base find v(xbench.xdut.csa_out) at=1.9u
meas tran csa_piled find v(xbench.xdut.csa_out) at=21.9u
meas tran held_piled find v(out) at=25.9u
alterparam earlier=0
reset
tran 5n 26u
meas tran held_alone find v(out) at=25.9u
let raised_mv = (tran1.csa_piled - tran1.csa_base) * 1000
let error_pct_fs = 100 * abs(tran1.held_piled - tran2.held_alone) / 0.6
echo "raised_mv = $&raised_mv"
echo "error_pct_fs = $&error_pct_fs"
.endc
.end
