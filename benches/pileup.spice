ginger-peak pileup: 30 fC then 15 fC 5 us later, against each event alone
.include $ROOT/design/ginger_peak.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/leakage_check.spice
.param first=30 second=15

xbench in trigger over out atest sample_a sample_b bleed_a bleed_b select_b atest_en csa_reset csa_fast
+ vdda vddd fixture ileak=1n

* EVENTS AT 2 US AND 7 US
iq1 in 0 pulse(0 {first*1e-15/20e-9} 2u 1n 1n 19n 1)
iq2 in 0 pulse(0 {second*1e-15/20e-9} 7u 1n 1n 19n 1)

* A PEAKS FROM 2.3 US AND HOLDS AT 4 US, B PEAKS FROM 7.3 US AND HOLDS AT 9 US
vsample_a sample_a 0 pwl(0 {vddd} 4u {vddd} 4.002u 0)
vbleed_a bleed_a 0 pwl(0 {vddd} 2.3u {vddd} 2.302u 0)
vsample_b sample_b 0 pwl(0 {vddd} 9u {vddd} 9.002u 0)
vbleed_b bleed_b 0 pwl(0 {vddd} 7.3u {vddd} 7.302u 0)
vselect_b select_b 0 pwl(0 0 10.5u 0 10.502u {vddd})
vatest_en atest_en 0 0
vcsa_reset csa_reset 0 0
vcsa_fast csa_fast 0 0

.control
save out
tran 5n 12u
meas tran base find v(out) at=1.9u
meas tran a_both find v(out) at=10.4u
meas tran b_both find v(out) at=11.9u
alterparam second=0
reset
tran 5n 12u
meas tran a_alone find v(out) at=10.4u
alterparam first=0
alterparam second=15
reset
tran 5n 12u
meas tran b_alone find v(out) at=11.9u
let error_a = abs(tran1.a_both - tran2.a_alone)
let error_b = abs(tran1.b_both - tran3.b_alone)
let error_pct_fs = 100 * error_a / 0.6
if error_b > error_a
  let error_pct_fs = 100 * error_b / 0.6
end
echo "error_pct_fs = $&error_pct_fs"
.endc
.end
