ginger-peak transfer: held level at out against charge from the detector
.include $ROOT/design/ginger_peak.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/leakage_check.spice
.param charge=1

xbench in trigger over out atest sample_a sample_b bleed_a bleed_b select_b atest_en csa_reset csa_fast
+ vdda vddd fixture ileak=1n

* CHARGE AT 2 US, 20 NS LONG
iq in 0 pulse(0 {charge*1e-15/20e-9} 2u 1n 1n 19n 1)

* CELL A: TRACK, PEAK FROM 2.3 US, HOLD FROM 4.0 US; CELL B TRACKS
vsample_a sample_a 0 pwl(0 {vddd} 4u {vddd} 4.002u 0)
vbleed_a bleed_a 0 pwl(0 {vddd} 2.3u {vddd} 2.302u 0)
vsample_b sample_b 0 {vddd}
vbleed_b bleed_b 0 {vddd}
vselect_b select_b 0 0
vatest_en atest_en 0 0
vcsa_reset csa_reset 0 0
vcsa_fast csa_fast 0 0

.control
save out
foreach q 1 2 5 10 20 30
  alterparam charge=$q
  reset
  tran 5n 6.5u
  meas tran base find v(out) at=1.9u
  meas tran held find v(out) at=6u
  let level_mv = (held - base) * 1000
  echo "$q $&level_mv" >> transfer.txt
  destroy all
end
.endc
.end
