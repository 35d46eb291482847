ginger-peak recover: a released cell bleeds from the largest level it can hold back to the baseline
.param level=1.6

* SUPPLIES AND BIAS
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
iib vdda ib 10u
iob ob 0 5u

* INPUT
* A pulse of 1.6 V on the 0.7 V baseline, as the shaper gives after an overload, through an rppd source
* impedance of about 5 kohm as from the shaper
bshape shape 0 v = 0.7 + (time > 2u ? {level / 0.5413} * pow((time - 2u) / 0.5u, 2) * exp(-(time - 2u) / 0.5u) : 0)
xrs shape in 0 rppd w=1u l=20u

* CONTROLS
* Cell A peaks from 2.3 us, holds from 4 us and is released at 10 us, as after a read; cell B tracks.
vsample_a sample_a 0 pwl(0 {vddd} 4u {vddd} 4.005u 0 10u 0 10.005u {vddd})
vbleed_a bleed_a 0 pwl(0 {vddd} 2.3u {vddd} 2.305u 0 10u 0 10.005u {vddd})
vsample_b sample_b 0 {vddd}
vbleed_b bleed_b 0 {vddd}
vselect_b select_b 0 0
vatest_en atest_en 0 0

xdut in held sample_a sample_b bleed_a bleed_b select_b ib vdda vddd 0 peak_detector

* OUTPUT BUFFER AS LOAD
* written out as in the hold bench, so the block is judged on its layout alone
xmf 0 held out out sg13_hv_pmos w=20u l=0.5u ng=1 m=8 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmcs out ob vdda vdda sg13_hv_pmos w=20u l=1u ng=1 m=12 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmob ob ob vdda vdda sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
cout out 0 10p

.control
save held in
tran 5n 16u
meas tran base find v(held) at=1.9u
meas tran held_level find v(held) at=9.9u
let held_v = held_level - base
let band = base + 1m
meas tran settled when v(held)=$&band fall=last from=10u to=16u
meas tran end_level find v(held) at=16u
let settle_us = (settled - 10u) * 1e6
let end_mv = (end_level - base) * 1000
echo "held_above_baseline_v = $&held_v"
echo "end_above_baseline_mv = $&end_mv"
echo "settle_us = $&settle_us"
.endc
.end
