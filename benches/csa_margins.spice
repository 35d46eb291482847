ginger-peak csa margins: input-branch devices out of triode from baseline to +0.7 V of CSA output
.include $ROOT/design/ginger_peak.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/leakage_check.spice

xbench in trigger over out atest sample_a sample_b bleed_a bleed_b select_b atest_en csa_reset csa_fast
+ vdda vddd fixture ileak=1n

* SLOW CHARGE RAMP
* 25 nA for 4 us raises the CSA output by about 1 V. The return current is near 70 pA, so the ramp
* sweeps the whole swing while the loop stays at its operating point.
iq in 0 pwl(0 0 2u 0 2.01u 25n 6u 25n 6.01u 0)

vsample_a sample_a 0 {vddd}
vbleed_a bleed_a 0 {vddd}
vsample_b sample_b 0 {vddd}
vbleed_b bleed_b 0 {vddd}
vselect_b select_b 0 0
vatest_en atest_en 0 0
vcsa_reset csa_reset 0 0
vcsa_fast csa_fast 0 0

.control
save xbench.xdut.csa_out
+ @n.xbench.xdut.xcsa.xm1.nsg13_hv_nmos[vds] @n.xbench.xdut.xcsa.xm1.nsg13_hv_nmos[vdss]
+ @n.xbench.xdut.xcsa.xmp1.nsg13_hv_pmos[vds] @n.xbench.xdut.xcsa.xmp1.nsg13_hv_pmos[vdss]
+ @n.xbench.xdut.xcsa.xmp2.nsg13_hv_pmos[vds] @n.xbench.xdut.xcsa.xmp2.nsg13_hv_pmos[vdss]
+ @n.xbench.xdut.xcsa.xmn4.nsg13_hv_nmos[vds] @n.xbench.xdut.xcsa.xmn4.nsg13_hv_nmos[vdss]
+ @n.xbench.xdut.xcsa.xmn3.nsg13_hv_nmos[vds] @n.xbench.xdut.xcsa.xmn3.nsg13_hv_nmos[vdss]
+ @n.xbench.xdut.xcsa.xmfol.nsg13_hv_nmos[vds] @n.xbench.xdut.xcsa.xmfol.nsg13_hv_nmos[vdss]
+ @n.xbench.xdut.xcsa.xmfsk.nsg13_hv_nmos[vds] @n.xbench.xdut.xcsa.xmfsk.nsg13_hv_nmos[vdss]
tran 5n 6u
meas tran base find v(xbench.xdut.csa_out) at=1.9u
let top = base + 0.7
meas tran t_top when v(xbench.xdut.csa_out)=$&top rise=1
echo "baseline_v = $&base"

* VDS - VDSAT, AT REST AND WORST UP TO +0.7 V
let margin = (abs(@n.xbench.xdut.xcsa.xm1.nsg13_hv_nmos[vds]) - abs(@n.xbench.xdut.xcsa.xm1.nsg13_hv_nmos[vdss])) * 1000
meas tran rest_xm1 find margin at=1.9u
meas tran margin_xm1 min margin from=1.9u to=$&t_top
echo "margin_rest_xm1_mv = $&rest_xm1"
echo "margin_xm1_mv = $&margin_xm1"
let margin = (abs(@n.xbench.xdut.xcsa.xmp1.nsg13_hv_pmos[vds]) - abs(@n.xbench.xdut.xcsa.xmp1.nsg13_hv_pmos[vdss])) * 1000
meas tran rest_xmp1 find margin at=1.9u
meas tran margin_xmp1 min margin from=1.9u to=$&t_top
echo "margin_rest_xmp1_mv = $&rest_xmp1"
echo "margin_xmp1_mv = $&margin_xmp1"
let margin = (abs(@n.xbench.xdut.xcsa.xmp2.nsg13_hv_pmos[vds]) - abs(@n.xbench.xdut.xcsa.xmp2.nsg13_hv_pmos[vdss])) * 1000
meas tran rest_xmp2 find margin at=1.9u
meas tran margin_xmp2 min margin from=1.9u to=$&t_top
echo "margin_rest_xmp2_mv = $&rest_xmp2"
echo "margin_xmp2_mv = $&margin_xmp2"
let margin = (abs(@n.xbench.xdut.xcsa.xmn4.nsg13_hv_nmos[vds]) - abs(@n.xbench.xdut.xcsa.xmn4.nsg13_hv_nmos[vdss])) * 1000
meas tran rest_xmn4 find margin at=1.9u
meas tran margin_xmn4 min margin from=1.9u to=$&t_top
echo "margin_rest_xmn4_mv = $&rest_xmn4"
echo "margin_xmn4_mv = $&margin_xmn4"
let margin = (abs(@n.xbench.xdut.xcsa.xmn3.nsg13_hv_nmos[vds]) - abs(@n.xbench.xdut.xcsa.xmn3.nsg13_hv_nmos[vdss])) * 1000
meas tran rest_xmn3 find margin at=1.9u
meas tran margin_xmn3 min margin from=1.9u to=$&t_top
echo "margin_rest_xmn3_mv = $&rest_xmn3"
echo "margin_xmn3_mv = $&margin_xmn3"
let margin = (abs(@n.xbench.xdut.xcsa.xmfol.nsg13_hv_nmos[vds]) - abs(@n.xbench.xdut.xcsa.xmfol.nsg13_hv_nmos[vdss])) * 1000
meas tran rest_xmfol find margin at=1.9u
meas tran margin_xmfol min margin from=1.9u to=$&t_top
echo "margin_rest_xmfol_mv = $&rest_xmfol"
echo "margin_xmfol_mv = $&margin_xmfol"
let margin = (abs(@n.xbench.xdut.xcsa.xmfsk.nsg13_hv_nmos[vds]) - abs(@n.xbench.xdut.xcsa.xmfsk.nsg13_hv_nmos[vdss])) * 1000
meas tran rest_xmfsk find margin at=1.9u
meas tran margin_xmfsk min margin from=1.9u to=$&t_top
echo "margin_rest_xmfsk_mv = $&rest_xmfsk"
echo "margin_xmfsk_mv = $&margin_xmfsk"
* WORST OVER THE INPUT BRANCH
let worst_margin_mv = margin_xm1
if margin_xmp1 < worst_margin_mv
  let worst_margin_mv = margin_xmp1
end
if margin_xmp2 < worst_margin_mv
  let worst_margin_mv = margin_xmp2
end
if margin_xmn4 < worst_margin_mv
  let worst_margin_mv = margin_xmn4
end
if margin_xmn3 < worst_margin_mv
  let worst_margin_mv = margin_xmn3
end
echo "worst_margin_mv = $&worst_margin_mv"
.endc
.end
