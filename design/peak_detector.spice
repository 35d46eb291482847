* HOLD CELL
.subckt hold_cell in out sample sampleb bleed bleedb nbias pbias vdda vss

* TRACKING OTA
xmt   tail pbias vdda vdda sg13_hv_pmos w=10u l=2u ng=1 m=3 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; 6 uA tail, loop near 3.5 MHz
xm1   mirror in tail tail sg13_hv_pmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u   ; large area for cell match
xm2   drive out tail tail sg13_hv_pmos w=40u l=2u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u   ; feedback from the read output
xmn1a mirror mirror vss vss sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; long, low gm keeps its offset small
xmn1b drive mirror vss vss sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ONE-WAY CHARGING PATH
* Only the excess of the feedback side over the input side reaches xmnx, so the
* charging current falls to zero at the peak and never reverses.
xmnx  drive drive vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; small, so the charge stops soon after the peak
xmny  gate drive vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpx  gate gate vdda vdda sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpo  guard gate vdda vdda sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; charging device
xmoff gate sample vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; cut in hold
* Below 100 nA of excess the gate is pulled to vdda, so the charging device stops within tens of
* nanoseconds of the peak instead of following the mirrors' slow subthreshold tail for the whole window.
xmtc  gate pbias vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; 100 nA tail cut

* HOLD NODE AND GUARD
* In hold the guard node is driven from the read output, so the only device on
* the hold node sees almost no drain-source voltage and leaks femtoamperes at 85 C.
xmh   hold sample guard vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum charge
xmd   hold sampleb hold vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; dummy, cancels the level-dependent switch charge
xmg   guard sampleb out vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; guard drive
xch   hold vss cap_cmim w=36.5u l=36.5u                                                           ; 2 pF

* BLEED AND OFFSET CANCEL
* The cancel source feeds the bleed current into the OTA output ahead of the
* one-way device, so the cell tracks without the error that the bleed would
* otherwise need and can still discharge at the full bleed current.
xmbs  guard bleed sinkb vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; bleed switch
xmbl  sinkb nbias vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; 2 uA bleed, 1 V/us fall
xmcl  sourcec pbias vdda vdda sg13_hv_pmos w=9u l=2u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u  ; 1.8 uA, short of the bleed by the charging mirror's output conductance
xmcs  drive bleedb sourcec vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; cancel switch

* READ BUFFER
* Run at 16 uA because the OTA input pair couples the falling shaper tail into
* out just after the peak, while the hold node is still charging.
xmbt  btail pbias vdda vdda sg13_hv_pmos w=10u l=2u ng=1 m=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; 16 uA
xmb1  bmirror hold btail btail sg13_hv_pmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; offset sits inside the tracking loop
xmb2  out out btail btail sg13_hv_pmos w=40u l=1u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xmn3a bmirror bmirror vss vss sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 8 uA a side
xmn3b out bmirror vss vss sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* MATCHING DUMMIES
* Shorted devices at the ends of the interdigitated pairs and mirrors, as drawn
xdm1  tail tail tail tail sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xdm2  tail tail tail tail sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xdb1  btail btail btail btail sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xdb2  btail btail btail btail sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xdn1  vss vss vss vss sg13_hv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdn2  vss vss vss vss sg13_hv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdn3  vss vss vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdn4  vss vss vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends

.subckt peak_detector in held sample_a sample_b bleed_a bleed_b select_b ib vdda vddd vss

* BIAS
xmib  ib ib vss vss sg13_hv_nmos w=4u l=4u ng=1 m=5 as=1.36p ad=1.36p ps=8.68u pd=8.68u         ; 2 uA units
xmpr  pbias ib vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u         ; 2 uA
xmpb  pbias pbias vdda vdda sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; 2 uA units

* LEVEL SHIFTERS
xlsa  sample_a sa sab vdda vddd vss level_shifter
xlsb  sample_b sb sbb vdda vddd vss level_shifter
xlba  bleed_a ba bab vdda vddd vss level_shifter
xlbb  bleed_b bb bbb vdda vddd vss level_shifter
xlsel select_b sel selb vdda vddd vss level_shifter

* CELLS
xcella in outa sa sab ba bab ib pbias vdda vss hold_cell
xcellb in outb sb sbb bb bbb ib pbias vdda vss hold_cell

* READ MUX
xmna  held selb outa vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; gate load only, size is not critical
xmpa  held sel outa vdda sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnb  held sel outb vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpbb held selb outb vdda sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends
