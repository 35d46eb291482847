ginger-peak noise: equivalent noise charge at the shaper output, estimated from .noise
.include $ROOT/design/ginger_peak.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/leakage_check.spice

xbench in trigger over out atest sample_a sample_b bleed_a bleed_b select_b atest_en csa_reset csa_fast
+ vdda vddd fixture ileak=1n

* 1 FC AT 1 US FOR THE SIGNAL, UNIT AC FOR .NOISE
iq in 0 pulse(0 {1e-15/20e-9} 1u 1n 1n 19n 1) ac 1

vsample_a sample_a 0 {vddd}
vbleed_a bleed_a 0 {vddd}
vsample_b sample_b 0 {vddd}
vbleed_b bleed_b 0 {vddd}
vselect_b select_b 0 0
vatest_en atest_en 0 0
vcsa_reset csa_reset 0 0
vcsa_fast csa_fast 0 0

.control
save xbench.xdut.shaped
tran 2n 4u
meas tran base find v(xbench.xdut.shaped) at=0.9u
meas tran peak max v(xbench.xdut.shaped) from=1u to=4u
let volts_per_electron = (peak - base) / 6241.5
delete all
noise v(xbench.xdut.shaped) iq dec 20 100 1g
setplot noise2
let enc_electrons = onoise_total / tran1.volts_per_electron
let noise_uv = onoise_total * 1e6
echo "noise_uv = $&noise_uv"
echo "enc_electrons = $&enc_electrons"
.endc
.end
