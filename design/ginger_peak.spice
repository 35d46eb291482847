.subckt ginger_peak in inject ibias vbl vth out atest trigger over sample_a sample_b bleed_a bleed_b select_b atest_en
+ csa_reset csa_fast ptrim0 ptrim1 vdda vddd vss
xbias ibias vref vtrip vrelease ib_csa ib_shaper ib_trigger ib_peak ib_buffer ib_overload vdda vss bias
xcsa in csa_out inject ib_csa vref csa_reset csa_fast csa_return vdda vddd vss csa
xshaper csa_out shaped ib_shaper vbl ptrim0 ptrim1 vdda vddd vss shaper
xtrigger csa_out trigger ib_trigger vbl vth vdda vddd vss trigger_comparator
xoverload csa_out vtrip vrelease ib_overload over csa_return vdda vddd vss overload_comparator
xpeak shaped held sample_a sample_b bleed_a bleed_b select_b ib_peak vdda vddd vss peak_detector
xbuffer held out atest atest_en ib_buffer vdda vddd vss output_buffer

* wire estimates
cw_in in vss 100f
cw_csa csa_out vss 150f
cw_shaped shaped vss 100f
cw_held held vss 50f
.ends
