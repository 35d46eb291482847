.subckt overload_comparator in vtrip vrelease ib over csa_return vdda vddd vss

* BIAS
xmnb ib ib vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u           $ 2 uA
xmnp vbp ib vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ 1 uA
xmpb vbp vbp vdda vdda sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* INPUT PAIR
* The input device is twenty times as wide as the reference device, so the pair trips about 0.2 V above its
* tap. That offset shrinks at ss and cold, where the tap's I R grows, so the trip level moves far less over
* the corners than the taps do.
xmt tail vbp vdda vdda sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ 1 uA
xm1 d1 in tail vdda sg13_hv_pmos w=20u l=1u ng=20 as=3.74p ad=3.4p ps=29.48u pd=26.8u        $ 1u fingers, matched to xm2
xm2 d2 ref tail vdda sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm3 d1 d2 vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm4 d2 d2 vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SECOND STAGE
xm6 hit d1 vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u          $ twice the load density at twice the current
xm7 hit vbp vdda vdda sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ 1 uA

* LEVEL SELECT
* The reference device sees the trip tap while the output is low and the release tap while it is high.
* The release switch has an inverter of its own. Driven from csa_return, the comparator's hysteresis loop ran
* through the net that enables the CSA's return, and at slow_cold the operating-point search failed at 1 and
* 5 nA of leakage.
xst ref hitb vtrip vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsr ref sel vrelease vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi4n sel hitb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi4p sel hitb vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* OUTPUTS
xi1n hitb hit vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi1p hitb hit vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi2n csa_return hitb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi2p csa_return hitb vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi3n over hitb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi3p over hitb vddd vddd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire estimates
cw1 ref vss 5f
cw2 hit vss 5f
.ends
