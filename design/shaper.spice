.subckt shaper in out ib vbl ptrim0 ptrim1 vdda vddd vss
* BIAS
xmnb ib ib vss vss sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmnp vbd ib vss vss sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmpb vbd vbd vdda vdda sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* The mirror noise on the amplifiers' gate line was about 45 e- of ENC, so the line is filtered near 15 kHz,
* well under the shaping band.
xrbf vbd vbp vss rppd w=1u l=3870u
xcbf vdda vbp cap_cmim w=81.6u l=81.6u

* PEAKING TRIM
* Each bit adds a share of Cd, C1 and C3 together, 4 % of each for ptrim0 and 8 % for ptrim1, so the time
* constants move and no stage gain does. Code 1 gives the nominal 0.464 us.
xls0 ptrim0 trim0 trim0b vdda vddd vss level_shifter
xls1 ptrim1 trim1 trim1b vdda vddd vss level_shifter

* STAGE 1: CR-RC, gain -R1/Rd
* Rd Cd = R1 C1 = R3 C3 = 0.464 us at code 1, which centres the peaking time, amplifier delay included,
* between fast_hot and slow_cold. Resistors are kept low and capacitors large for the noise.
xrd in nd vss rppd w=1u l=194.48u
xcd nd s1n cap_cmim w=76.98u l=76.98u
xcd0 nd cd0 cap_cmim w=15.67u l=15.67u
xcd1 nd cd1 cap_cmim w=22.18u l=22.18u
xr1 s1 s1n vss rppd w=1u l=583.72u
xc1 s1 s1n cap_cmim w=44.43u l=44.43u
xc10 s1 c10 cap_cmim w=9.03u l=9.03u
xc11 s1 c11 cap_cmim w=12.79u l=12.79u
xa1 vbl s1n s1 vbp vdda vss shaper_amp

* STAGE 2: RC, gain -R3/R2
* R2 trims the chain to 20.0 mV/fC at typical
xr2 s1 s2n vss rppd w=1u l=149.53u
xr3 out s2n vss rppd w=1u l=389.10u
xc3 out s2n cap_cmim w=54.42u l=54.42u
xc30 out c30 cap_cmim w=11.07u l=11.07u
xc31 out c31 cap_cmim w=15.67u l=15.67u
xa2 vbl s2n out vbp vdda vss shaper_amp

* TRIM SWITCHES
* The switches close onto the virtual grounds, which sit at vbl, so their gates from vdda have at least
* 2 V of drive and their on-resistance puts the share's pole above 100 MHz.
xsd0 cd0 trim0 s1n vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsd1 cd1 trim1 s1n vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs10 c10 trim0 s1n vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs11 c11 trim1 s1n vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xs30 c30 trim0 s2n vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs31 c31 trim1 s2n vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u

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
* long loads for offset and 1/f noise
xm3 d1 d1 vss vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm4 d2 d1 vss vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output stage, 30 uA
* 6x the load device density, so no systematic offset
xm6 out d2 vss vss sg13_hv_nmos w=24u l=4u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xm7 out vbp vdda vdda sg13_hv_pmos w=10u l=2u m=3 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Miller compensation with nulling resistor
xrz d2 cz vss rppd w=1u l=12u
xcc cz out cap_cmim w=20u l=20u
.ends
