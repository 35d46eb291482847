.subckt csa in out inject ib vref csa_reset csa_fast vdda vddd vss

* BIAS
xmnb ib ib vss vss sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u           $ 10 uA diode
xmn2 vcp ib vss vss sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u          $ 10 uA
xmpd1 vpb vpb vdda vdda sg13_hv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u    $ 1/22.5 of xmp1
xmpd2 vcp vcp vpb vpb sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ cascode gate
xmpc vcn vpb vdda vdda sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u       $ 5 uA
xmncn vcn vcn vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ cascode gate

* INPUT STAGE
xm1 fold in vss vss sg13_hv_nmos w=200u l=0.6u ng=10 as=44p ad=38p ps=244.4u pd=203.8u       $ 200 uA, gm for 2 nV/rtHz
xmp1 fold vpb vdda vdda sg13_hv_pmos w=180u l=1u ng=10 as=39.6p ad=34.2p ps=220.4u pd=183.8u  $ 225 uA
xmp2 fold vcp hz vdda sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u     $ 25 uA cascode
xmn4 hz vcn ncs vss sg13_hv_nmos w=12.5u l=1u ng=1 as=4.25p ad=4.25p ps=25.68u pd=25.68u     $ cascode
xmn3 ncs ib vss vss sg13_hv_nmos w=12.5u l=2u ng=1 as=4.25p ad=4.25p ps=25.68u pd=25.68u     $ 25 uA

* FOLLOWER
xchz hz vss cap_cmim w=4.5u l=4.5u    $ 30 fF, trades loop gain at 1 MHz for phase margin
xmfol vdda hz out vss sg13_hv_nmos w=60u l=0.5u ng=1 as=20.4p ad=20.4p ps=120.7u pd=120.7u  $ low VGS for headroom
xmfsk out ib vss vss sg13_hv_nmos w=15u l=2u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u        $ 30 uA, twice the shaper peak

* FEEDBACK AND INJECTION
xcf out in cap_cmim w=8.165u l=8.165u    $ 100 fF
xcinj inject in cap_cmim w=5.774u l=5.774u    $ 50 fF

* RESET
xlsr csa_reset rst rstb vdda vddd vss level_shifter
xlsf csa_fast fast fastb vdda vddd vss level_shifter
xmrst out rst in vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ small, low injection

* KRUMMENACHER REFERENCES
xmk1 kra ib vss vss sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ 100 nA
xmka kra kra vdda vdda sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmk2 krb kra vdda vdda sg13_hv_pmos w=0.5u l=50u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ 1 nA
xmkb krb krb vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmk3 krc krb vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ 1 nA
xmkc krc krc vdda vdda sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmkf1 krf ib vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ 1 uA
xmkf krf krf vdda vdda sg13_hv_pmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* RETURN TRANSCONDUCTOR
xmtr ksr krc vdda vdda sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ Is = 70 pA
xmtrf ksrf kra vdda vdda sg13_hv_pmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ 6 nA in fast mode
xmsrf ksr fastb ksrf vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmra in vref ksr vdda sg13_hv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrb nda out ksr vdda sg13_hv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmda nda nda ndb vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ stacked diode keeps both drains near in
xmdb ndb ndb vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoa in nda noc vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmob noc ndb vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* COMPENSATION INTEGRATOR
xmtb ksb krc vdda vdda sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ two units, 140 pA
xmtb2 ksb krc vdda vdda sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmtbf ksbf krf vdda vdda sg13_hv_pmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u      $ two units, 2 uA in fast mode
xmtbf2 ksbf krf vdda vdda sg13_hv_pmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmsbf ksb fastb ksbf vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmba nba out ksb vdda sg13_hv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbb nbd vref ksb vdda sg13_hv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbx nba nba nbx vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ dummy load, pair drains alike
xmby nbx nbx vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbd nbd nbd nbe vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbe nbe nbe vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbo gc nbd nbf vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbf nbf nbe vss vss sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi0 gc krc vdda vdda sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ one unit, half of tail
xmi0f ni0f krf vdda vdda sg13_hv_pmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmsi0f gc fastb ni0f vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* COMPENSATION DEVICE AND NODE
xmc in gc vdda vdda sg13_hv_pmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ long, lower gm at 5 nA
xmcc vss gc vss vss sg13_hv_nmos w=70u l=70u ng=1 as=23.8p ad=23.8p ps=140.7u pd=140.7u      $ MOS capacitor, 21 pF in inversion

* PARK DURING RESET
xmrep gcp gcp vdda vdda sg13_hv_pmos w=50u l=4u ng=1 as=17p ad=17p ps=100.7u pd=100.7u       $ replica of xmc near 1 nA
xmprk gcp rst nprk vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ reset only
xmprk2 nprk ib vss vss sg13_hv_nmos w=0.5u l=3.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ 0.6 uA
xmpsw gc rstb gcp vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE ESTIMATES
cwin in vss 50f
cwhz hz vss 10f
cwout out vss 30f
cwfold fold vss 10f
.ends
