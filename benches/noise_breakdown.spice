ginger-peak noise breakdown: per-device spectra at the shaper output, for benches/noise_breakdown.tcl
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

* LONE POLY RESISTORS
* One carries 1 uA to give its resistance, the other makes noise with no current.
xrmeasure rmeasure 0 0 rppd w=1u l=389u
imeasure 0 rmeasure 1u
xrcheck rcheck 0 0 rppd w=1u l=389u
icheck 0 rcheck 0 ac 1

.control
save xbench.xdut.shaped rmeasure
tran 2n 4u
meas tran base find v(xbench.xdut.shaped) at=0.9u
meas tran peak max v(xbench.xdut.shaped) from=1u to=4u
meas tran rcheck_volts find v(rmeasure) at=0.9u
let rcheck_ohm = rcheck_volts / 1u
let volts_per_electron = (peak - base) / 6241.5
echo "volts_per_electron = $&volts_per_electron"
echo "rcheck_ohm = $&rcheck_ohm"
delete all

* The default sparse solver, because KLU breaks .noise.
noise v(xbench.xdut.shaped) iq dec 20 100 1g 1
setplot noise2
echo "onoise_total = $&onoise_total"
setplot noise1
set filetype=ascii
write noise_spectra.txt all

noise v(rcheck) icheck lin 2 1k 2k
setplot noise3
let rcheck_density = onoise_spectrum[0]
echo "rcheck_density = $&rcheck_density"
.endc
.end
