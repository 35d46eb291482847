.subckt output_buffer in out atest atest_en ib vdda vddd vss

* BIAS
xmib  ib ib vss vss sg13_hv_nmos w=4u l=4u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; 5 uA units
xmnr  pbias ib vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u         ; 5 uA
xmpb  pbias pbias vdda vdda sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* FOLLOWER
* The source must stay 0.2 V under vdda at 2.7 V, so the current source is wide
* and short enough to saturate there.
xmcs  out pbias vdda vdda sg13_hv_pmos w=20u l=1u ng=1 m=12 as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; 60 uA, 12 units of the 5 uA diode
xmf   vss in out out sg13_hv_pmos w=20u l=0.5u ng=1 m=8 as=6.8p ad=6.8p ps=40.68u pd=40.68u      ; well on source, VSG near 0.7 V for headroom
cwo   out vss 50f                                                                                   ; wire estimate

* ANALOG TEST SWITCH
xls   atest_en en enb vdda vddd vss level_shifter
xmtn  atest en out vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; atest switch
xmtp  atest enb out vdda sg13_hv_pmos w=20u l=0.45u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
cwa   atest vss 50f                                                                                 ; wire estimate
.ends
