.subckt level_shifter a y yb vdda vddd vss
* input inverter on the core supply
xmni ab a vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpi ab a vddd vddd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cross-coupled latch
* pull-downs must win against the latch with 1.08 V of gate drive at ss, -20 C
xmn1 yb a vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn2 y ab vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp1 yb y vdda vdda sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp2 y yb vdda vdda sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends
