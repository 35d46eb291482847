.subckt trigger_comparator in trigger ib vbl vth vdda vddd vss
* BIAS
xmnb ib ib vss vss sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmnp vbp ib vss vss sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmpb vbp vbp vdda vdda sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* FAST CR-RC STAGE, gain -6, tau 0.08 us
* gain 6 puts 0.5 fC 11 mV below vbl at the comparator
xrd in nd vss rppd w=1u l=194.34u
xcd nd fn cap_cmim w=32.61u l=32.61u
xr1 fast fn vss rppd w=1u l=1167.43u
xc1 fast fn cap_cmim w=13.28u l=13.28u
xmt tail vbp vdda vdda sg13_hv_pmos w=10u l=2u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm1 d1 fn tail vdda sg13_hv_pmos w=40u l=2u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xm2 d2 vbl tail vdda sg13_hv_pmos w=40u l=2u as=13.6p ad=13.6p ps=80.68u pd=80.68u
* long loads set the offset, not the input pair
xm3 d1 d1 vss vss sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm4 d2 d1 vss vss sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* The output device stays short although the loads are long: a long one would pull the second pole under
* the crossover. Its gate sits lower than d1, which the first stage's gain makes a small offset.
xm6 fast d2 vss vss sg13_hv_nmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm7 fast vbp vdda vdda sg13_hv_pmos w=10u l=2u m=3 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrz d2 cz vss rppd w=1u l=12u
xcc cz fast cap_cmim w=16u l=16u

* COMPARATOR
xct ctail vbp vdda vdda sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xc1p c1 fast ctail vdda sg13_hv_pmos w=40u l=2u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xc2p c2 vth ctail vdda sg13_hv_pmos w=40u l=2u as=13.6p ad=13.6p ps=80.68u pd=80.68u
* Narrow long loads cut the offset and keep little gate capacitance on c1 and c2, so 1 fC still trips
xc3n c1 c1 vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc4n c2 c1 vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* twice the load density at twice the current, so no systematic offset
xc6n hit c2 vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc7p hit vbp vdda vdda sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* HYSTERESIS
* 0.1 uA pulled from c2 while the output is high makes the release need a higher input
xh1 hs ib vss vss sg13_hv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xh2 c2 hit hs vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUT TO THE CORE SUPPLY
xi1n hitb hit vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi1p hitb hit vdda vdda sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi2n trigger hitb vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi2p trigger hitb vddd vddd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire estimates
cw1 fn vss 30f
cw2 fast vss 50f
cw3 c1 vss 5f
cw4 c2 vss 5f
cw5 hit vss 5f
.ends
