.subckt shaper in out ib vbl vdda vss
* BIAS
xmnb ib ib vss vss sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmnp vbp ib vss vss sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmpb vbp vbp vdda vdda sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* STAGE 1: CR-RC, gain -R1/Rd
* Rd Cd = R1 C1 = R3 C3 = 0.464 us, which centres the peaking time, amplifier delay included, between
* fast_hot and slow_cold. Rd is large enough that the CSA follower sees a light load.
xrd in nd vss rppd w=1u l=388.96u
xcd nd s1n cap_cmim w=55.54u l=55.54u
xr1 s1 s1n vss rppd w=1u l=1167.43u
xc1 s1 s1n cap_cmim w=32.05u l=32.05u
xa1 vbl s1n s1 vbp vdda vss shaper_amp

* STAGE 2: RC, gain -R3/R2
* R2 trims the chain to 20.0 mV/fC at typical
xr2 s1 s2n vss rppd w=1u l=299.05u
xr3 out s2n vss rppd w=1u l=778.19u
xc3 out s2n cap_cmim w=39.26u l=39.26u
xa2 vbl s2n out vbp vdda vss shaper_amp

* wire estimates
cw1 s1n vss 30f
cw2 s2n vss 30f
cw3 s1 vss 50f
.ends

.subckt shaper_amp inp inn out vbp vdda vss
* input pair and tail, 10 uA
xmt tail vbp vdda vdda sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm1 d1 inn tail vdda sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm2 d2 inp tail vdda sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm3 d1 d1 vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm4 d2 d1 vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output stage, 30 uA
* 6x the load device density, so no systematic offset
xm6 out d2 vss vss sg13_hv_nmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm7 out vbp vdda vdda sg13_hv_pmos w=10u l=2u m=3 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Miller compensation with nulling resistor
xrz d2 cz vss rppd w=1u l=12u
xcc cz out cap_cmim w=20u l=20u
.ends
