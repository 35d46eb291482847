ginger-peak shaping: peaking time with the trim code a tester would choose at 27 C
.include $ROOT/design/ginger_peak.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/leakage_check.spice
.param code=1

xbench in trigger over out atest sample_a sample_b bleed_a bleed_b select_b atest_en csa_reset csa_fast
+ vdda vddd fixture ileak=1n ptrim={code}

* 15 FC AT 1 US, CENTRED AT 1.01 US
iq in 0 pulse(0 {15e-15/20e-9} 1u 1n 1n 19n 1)

* BOTH CELLS TRACK
vsample_a sample_a 0 {vddd}
vbleed_a bleed_a 0 {vddd}
vsample_b sample_b 0 {vddd}
vbleed_b bleed_b 0 {vddd}
vselect_b select_b 0 0
vatest_en atest_en 0 0
vcsa_reset csa_reset 0 0
vcsa_fast csa_fast 0 0

* CORNER TEMPERATURE
btemperature temperature 0 v=temper

.control
save xbench.xdut.shaped temperature
op
let corner_temp = v(temperature)
set corner_temp_value = "$&corner_temp"
echo "corner_temp_c = $&corner_temp"

* CODES AT 27 C
* reset reloads the corner's own temperature, so it is set again after every reset
set best_code = 1
set best_error = 1
set wr_singlescale
set wr_vecnames
foreach step 0 1 2 3
  alterparam code=$step
  reset
  option temp=27
  tran 2n 4u
  meas tran peak_at max_at v(xbench.xdut.shaped) from=1u to=4u
  meas tran run_temp find v(temperature) at=0.5u
  wrdata shaped_code_{$step}.txt v(xbench.xdut.shaped)
  let time_us = (peak_at - 1.01e-6) * 1e6
  let miss = abs(time_us - 1)
  echo "code_{$step}_27c_us = $&time_us"
  echo "code_{$step}_temp_c = $&run_temp"
  if miss lt $best_error
    set best_code = $step
    set best_error = "$&miss"
  end
end
echo "chosen_code = $best_code"

* CHOSEN CODE AT THE CORNER TEMPERATURE
alterparam code=$best_code
reset
option temp=$corner_temp_value
tran 2n 4u
meas tran peak_at max_at v(xbench.xdut.shaped) from=1u to=4u
meas tran run_temp find v(temperature) at=0.5u
let peaking_time_us = (peak_at - 1.01e-6) * 1e6
echo "measured_temp_c = $&run_temp"
echo "peaking_time_us = $&peaking_time_us"
.endc
.end
