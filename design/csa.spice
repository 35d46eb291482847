.subckt csa in out inject ib vref csa_reset csa_fast csa_return vdda vddd vss

* BIAS
xmnb ib ib vss vss sg13_hv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u          $ 10 uA, low density so the sinks need little vds
xmn1 vpb ibf vss vss sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u         $ 5 uA
xmpd1 vpb vpb spd1 vdda sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u      $ 1/45 of xmp1
xrsd1 vdda spd1 vss rppd w=1u l=43.3u    $ 11 kohm, 45 times xrs1
xmn2 vcp ibf vss vss sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u         $ 5 uA
xmpd2 vcp vcp vdda vdda sg13_hv_pmos w=1u l=1.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ cascode gate from vdda, folding node near vdda - 0.5 V
xmpc vcn vpb spc vdda sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u        $ 5 uA
xrspc vdda spc vss rppd w=1u l=43.3u    $ 11 kohm
xmncn vcn vcn vss vss sg13_hv_nmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ cascode gate, both cascode devices out of triode at every corner

* INPUT STAGE
xm1 fold in vss vss sg13_hv_nmos w=400u l=1u ng=10 as=88p ad=76p ps=484.4u pd=403.8u         $ 200 uA, large gate for 1/f
xmp1 fold vpbf sp1 vdda sg13_hv_pmos w=180u l=1u ng=10 as=39.6p ad=34.2p ps=220.4u pd=183.8u  $ 225 uA

* Degeneration lowers the transconductance from the gate line, and with it the noise of its filter.
xrs1 vdda sp1 vss rppd w=10u l=9.6u    $ 250 ohm, 56 mV

* The 45x mirror would copy its diode's noise into the input branch, so its gate line is filtered at
* 8 kHz. A MIM capacitor keeps the filter itself quiet, and 20 us keeps start-up short.
xrpf vpb vpbf vss rppd w=1u l=1557u    $ 400 kohm, no DC current
xcpf vpbf vdda cap_cmim w=182.6u l=182.6u    $ 50 pF

xmp2 fold vcpf hz vdda sg13_hv_pmos w=40u l=0.5u ng=4 as=8.5p ad=6.8p ps=52.04u pd=41.52u     $ 25 uA cascode, wide for a low vdsat

* The cascode gate is filtered as well, because its noise drives the capacitance of the folding node.
xrcf vcp vcpf vss rppd w=1u l=1946u    $ 500 kohm, no DC current
xccf vcpf vdda cap_cmim w=115.5u l=115.5u    $ 20 pF

xmn4 hz vcn ncs vss sg13_hv_nmos w=12.5u l=1u ng=1 as=4.25p ad=4.25p ps=25.68u pd=25.68u     $ cascode
xmn3 ncs ibf sn3 vss sg13_hv_nmos w=50u l=2u ng=2 as=10.2p ad=8.5p ps=62.04u pd=50.76u      $ 25 uA
xrsn3 sn3 vss vss rppd w=1u l=15.4u    $ 4 kohm, 0.1 V, quiets the sink

* The sink feeds the high-impedance node, so the bias line noise is filtered here too, and the
* other sinks of the branch take the filtered line as well.
xrnf ib ibf vss rppd w=1u l=1946u    $ 500 kohm, no DC current
xcnf ibf vss cap_cmim w=115.5u l=115.5u    $ 20 pF

* The filters start from zero at power-up and would still move the input branch when the fast
* integrator lets go, so each is bypassed while csa_fast is high.
xmbp1 vpb fastb vpbf vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbp2 vcp fastb vcpf vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbp3 ib fast ibf vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* FOLLOWER
xchz hz vss cap_cmim w=4.5u l=4.5u    $ 30 fF, trades loop gain at 1 MHz for phase margin
xmfol vdda hz out vss sg13_hv_nmos w=120u l=0.5u ng=4 as=25.5p ad=20.4p ps=156.12u pd=124.56u  $ low VGS for headroom
xmfsk out ib vss vss sg13_hv_nmos w=60u l=2u ng=2 as=12.24p ad=10.2p ps=74.04u pd=60.68u     $ 30 uA, twice the shaper peak

* FEEDBACK AND INJECTION
xcf out in cap_cmim w=8.165u l=8.165u    $ 100 fF
xcinj inject in cap_cmim w=5.774u l=5.774u    $ 50 fF

* RESET
xlsr csa_reset rst rstb vdda vddd vss level_shifter
xlsf csa_fast fast fastb vdda vddd vss level_shifter
xmrst out rst in vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ small, low injection

* KRUMMENACHER REFERENCES
xmk1 kra ib vss vss sg13_hv_nmos w=2u l=20u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ 100 nA
xmka kra kra vdda vdda sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmk2 krb kra vdda vdda sg13_hv_pmos w=0.5u l=50u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ 1 nA
xmkb krb krb vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmk3 krc krb vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ 1 nA
xmkc krc krc vdda vdda sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* RETURN TRANSCONDUCTOR
xmtr ksr krc vdda vdda sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ Is = 68 pA in both modes
xmra in vref ksr vdda sg13_hv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrb nda out ksr vdda sg13_hv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmda nda nda vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ small area, fast recovery
xmoa in nda vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OVERLOAD RETURN
* While the overload comparator is high, 4 nA more is sourced into the input, about 40 mV/us on Cf. The
* switch sits on the source side, and the clamp ties source to gate while off, so the source node's charge
* goes to the gate line rather than the input and the device passes nothing while the comparator is low.
xmxn rxg krb vss vss sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u         $ 4 nA from the Krummenacher chain
xmxd rxg rxg vdda vdda sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmxs in rxg rxs vdda sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ small, little channel charge
xmxon rxs returnb vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmxcl rxs return_on rxg vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* The enable is coupled through xcxe, so the return is off at DC. With a DC path, the operating-point search
* met the comparator high while the bias lines were still collapsed and the return device fully on, and
* never found the settled state. The sink lets an enable last about 5 ms.
xcxe csa_return rxe cap_cmim w=8.165u l=8.165u    $ 100 fF
xmxk rxe krb vss vss sg13_hv_nmos w=0.5u l=25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ 20 pA
xmxin returnb rxe vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmxip returnb rxe vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmxbn return_on returnb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmxbp return_on returnb vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* INTEGRATOR TAIL
* The tail is half the current of xmrb, so the integrator stops while out is
* well above vref and an event winds up little charge on gc.
xmwt kwd nda vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ half of xmda
xmwd kwd kwd vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmwm ksb kwd vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmwf ksb krc nwf vdda sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ 0.7 pA floor, ends a saturated return
xmwg nwf nwf vdda vdda sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u        $ degeneration for the floor

* INTEGRATOR
xmba nba out ksb vdda sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ minimum area on every pA node
xmbb nbd vref ksb vdda sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbx nba nba vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbd nbd nbd vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbo gc nba vss vss sg13_hv_nmos w=0.53u l=2u ng=1 as=0.18p ad=0.18p ps=1.74u pd=1.74u       $ offset matched to the fast integrator
xmbp kpo nbd vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpd kpo kpo vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpo gc kpo vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* FAST MODE HOLD
* The fast integrator stays on for about 100 us after csa_fast falls, so the
* return pair has recovered from reset before gc is left to the slow loop.
xmdl ndl krb vss vss sg13_hv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u       $ 8 nA ramp after csa_fast falls
xmdr ndl fastb vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcdl ndl vss cap_cmim w=18.26u l=18.26u    $ 0.5 pF
xmi1n nh1 ndl vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ long, low crossover current
xmi1p nh1 ndl vdda vdda sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmi2n nh2 nh1 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ two gain stages, sharp edges
xmi2p nh2 nh1 vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmi3n nh3 nh2 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi3p nh3 nh2 vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlsh nh3 fbi fi vdda vddd vss level_shifter    $ matched edges for both polarities

* FAST INTEGRATOR
* Runs only in fast mode with csa_reset low. The return pair keeps its
* normal Is, so no fast-mode current has to be handed over to gc when csa_fast falls.
xmff ksfs vpb sff vdda sg13_hv_pmos w=3.2u l=1u ng=1 as=1.09p ad=1.09p ps=7.08u pd=7.08u      $ 2.2 uA
xrsff vdda sff vss rppd w=1u l=54.1u    $ 14 kohm
xmfs ksfr fbi ksfs vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfn ksf rst ksfr vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfa nfa out ksf vdda sg13_hv_pmos w=40u l=1u ng=4 as=10.2p ad=7.6p ps=62.04u pd=41.52u     $ near weak inversion
xmfb nfb vref ksf vdda sg13_hv_pmos w=40u l=1u ng=4 as=10.2p ad=7.6p ps=62.04u pd=41.52u
xmfx nfa nfa vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ small outputs, little charge at turn-off
xmfd nfb nfb vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfo gc nfa vss vss sg13_hv_nmos w=1.06u l=1u ng=1 as=0.36p ad=0.36p ps=2.8u pd=2.8u          $ offset matched to the slow integrator
xmfp nfp nfb vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfq nfp nfp vdda vdda sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfr gc nfp vdda vdda sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* FAST INTEGRATOR OFF STATE
xmka1 nfa fbi vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmka2 nfb fbi vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmka3 nfp fi vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkr1 nfa rst vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkr2 nfb rst vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkr3 nfp rstb vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmks1 ksf fbi vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmks2 ksf rst vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdm gc fbi gc vdda sg13_hv_pmos w=0.72u l=1u ng=1 as=0.24p ad=0.24p ps=2.12u pd=2.12u      $ cancels the turn-off charge of xmfo, xmfr

* COMPENSATION DEVICE AND NODE
* An NMOS follower sources the leakage, so gc at rest (0 V) leaves it off.
* The device is kept short for its noise, so it has little gate capacitance, and xcgc gives the
* fast loop its proportional path instead. Without it the loop rings after reset at slow_cold.
xmc vdda gc in vss sg13_hv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ short enough for near 2qI, long enough for the park level
xcgc gc in cap_cmim w=5.774u l=5.774u    $ 50 fF
xmcc vss gc vss vss sg13_hv_nmos w=70u l=70u ng=1 as=23.8p ad=23.8p ps=140.7u pd=140.7u      $ MOS capacitor, 21 pF

* The lift is long and weak. At 20 um it lifted gc by 28 mV while a large event held out at its ceiling at
* fast_hot, and once the overload return stopped, the extra compensation current drove out to its lower rail,
* where the integrator needs milliseconds to bring it back.
xmsu vdda hz gc vss sg13_hv_nmos w=0.5u l=200u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ lifts gc only with out near its rail

* PARK DURING RESET
xmprk nprk vpb sprk vdda sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u      $ 5 uA, charges 21 pF in reset
xrsprk vdda sprk vss rppd w=1u l=43.3u    $ 11 kohm
xmprs gcp rstb nprk vdda sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrep gcp gcp nrep vss sg13_hv_nmos w=48u l=3u ng=1 as=16.32p ad=16.32p ps=96.68u pd=96.68u     $ parks gc within 20 mV of its settled level
xmrep2 nrep nrep vss vss sg13_hv_nmos w=72u l=3u ng=1 as=24.48p ad=24.48p ps=144.68u pd=144.68u
xmpsw gc rst gcp vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRE ESTIMATES
cwin in vss 50f
cwhz hz vss 10f
cwout out vss 30f
cwfold fold vss 10f
cwgc gc vss 20f
cwpa nda vss 2f    $ pA nodes, local wiring only
cwpb ksb vss 2f
cwpc nba vss 2f
cwpd nbd vss 2f
cwpe kpo vss 2f
cwpf kwd vss 2f
.ends
