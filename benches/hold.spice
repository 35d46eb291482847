ginger-peak hold: droop of the held level over 100 us, peak detector alone, worse of cells A and B
.param use_b=0

* SUPPLIES AND BIAS
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
iib vdda ib 10u
iob ob 0 5u

* INPUT
* CR-RC2 pulse of 0.6 V peaking 1 us after 2 us on the 0.7 V baseline, through
* an rppd source impedance of about 5 kohm as from the shaper
bshape shape 0 v = 0.7 + (time > 2u ? 1.108 * pow((time - 2u) / 0.5u, 2) * exp(-(time - 2u) / 0.5u) : 0)
xrs shape in 0 rppd w=1u l=20u

* CONTROLS
* The chosen cell peaks from 2.3 us and holds from 4 us; the other cell tracks.
vsample_a sample_a 0 pwl(0 {vddd} 4u {vddd} 4.005u {use_b * vddd})
vbleed_a bleed_a 0 pwl(0 {vddd} 2.3u {vddd} 2.305u {use_b * vddd})
vsample_b sample_b 0 pwl(0 {vddd} 4u {vddd} 4.005u {(1 - use_b) * vddd})
vbleed_b bleed_b 0 pwl(0 {vddd} 2.3u {vddd} 2.305u {(1 - use_b) * vddd})
vselect_b select_b 0 {use_b * vddd}
vatest_en atest_en 0 0

xdut in held sample_a sample_b bleed_a bleed_b select_b ib vdda vddd 0 peak_detector

* OUTPUT BUFFER AS LOAD
* Its follower and current source are written out here, because the whole cell
* would bring its schematic level shifter into a bench judged on the layout.
xmf 0 held out out sg13_hv_pmos w=20u l=0.5u ng=1 m=8 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmcs out ob vdda vdda sg13_hv_pmos w=20u l=1u ng=1 m=12 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmob ob ob vdda vdda sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
cout out 0 10p

.control
set num_threads=1
save held
tran 20n 106u
meas tran base_a find v(held) at=1.9u
meas tran start_a find v(held) at=6u
meas tran end_a find v(held) at=106u
alterparam use_b=1
reset
tran 20n 106u
meas tran start_b find v(held) at=6u
meas tran end_b find v(held) at=106u
let droop_a = abs(tran1.end_a - tran1.start_a) * 1000
let droop_b = abs(tran2.end_b - tran2.start_b) * 1000
let droop_mv = max(droop_a, droop_b)
echo "held_a_v = $&tran1.start_a"
echo "held_b_v = $&tran2.start_b"
echo "droop_a_mv = $&droop_a"
echo "droop_b_mv = $&droop_b"
echo "droop_mv = $&droop_mv"
.endc
.end
