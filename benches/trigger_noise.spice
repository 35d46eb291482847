ginger-peak trigger noise: events near threshold with seeded noise as large as .noise finds at the comparator input
.include $ROOT/design/ginger_peak.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/leakage_check.spice

* With the configuration's 1e15 ohm node shunt, the transient stopped with a timestep too small at the first
* event (2 us) at typical and slow_cold; with 1e14 ohm (30 fA at 3 V) it runs on.
.option rshunt=1e14
.param sigma=1m

xbench in trigger over out atest sample_a sample_b bleed_a bleed_b select_b atest_en csa_reset csa_fast
+ vdda vddd fixture ileak=1n

* EVENTS: 0.6 AND 1 FC IN TURN, 3 US APART FROM 2 US
* The noise is a Gaussian voltage from the run's fixed seed, held 50 ns a step and coupled to the input
* through 400 kohm and 50 fF, as series noise would be. Its size is set below, so the comparator's input
* carries the rms that .noise gives for every device of the channel.
iq in 0 pwl(0 0 2u 0 2.005u 30n 2.02u 30n 2.025u 0
+ 5u 0 5.005u 50n 5.02u 50n 5.025u 0
+ 8u 0 8.005u 30n 8.02u 30n 8.025u 0
+ 11u 0 11.005u 50n 11.02u 50n 11.025u 0
+ 14u 0 14.005u 30n 14.02u 30n 14.025u 0
+ 17u 0 17.005u 50n 17.02u 50n 17.025u 0
+ 20u 0 20.005u 30n 20.02u 30n 20.025u 0
+ 23u 0 23.005u 50n 23.02u 50n 23.025u 0
+ 26u 0 26.005u 30n 26.02u 30n 26.025u 0
+ 29u 0 29.005u 50n 29.02u 50n 29.025u 0
+ 32u 0 32.005u 30n 32.02u 30n 32.025u 0
+ 35u 0 35.005u 50n 35.02u 50n 35.025u 0) ac 1
vnoise noise 0 dc 0 trrandom(2 50n 0 {sigma} 0) ac 1
rnoise noise noise_edge 400k
cnoise noise_edge in 50f

vsample_a sample_a 0 {vddd}
vbleed_a bleed_a 0 {vddd}
vsample_b sample_b 0 {vddd}
vbleed_b bleed_b 0 {vddd}
vselect_b select_b 0 0
vatest_en atest_en 0 0
vcsa_reset csa_reset 0 0
vcsa_fast csa_fast 0 0

.control
* TARGET FROM .NOISE
noise v(xbench.xdut.xtrigger.fast) iq dec 20 100 1g
setplot noise2
let target_uv = onoise_total * 1e6
echo "comparator_input_noise_uv = $&target_uv"
set target_uv = $&target_uv
destroy all

* SIZE OF THE INJECTED NOISE
* A voltage held for 50 ns a step with sigma s has a one-sided density of 2 s^2 (50 ns) sinc^2(f 50 ns),
* so its rms at the comparator input is s times the root of that weight integrated over |H|^2 from .ac.
alter @iq[acmag] = 0
ac dec 50 100 1g
let weight = 2 * 50n * (mag(v(xbench.xdut.xtrigger.fast)))^2
let x = pi * real(frequency) * 50n
let weighted = weight * (sin(x) / x)^2
let area = integ(weighted)
let per_volt = sqrt(area[length(area) - 1])
let sigma_new = $target_uv * 1e-6 / per_volt
let sigma_mv = sigma_new * 1e3
echo "sigma_mv = $&sigma_mv"
set sigma_new = $&sigma_new
alterparam sigma=$sigma_new
reset
destroy all

* TWELVE EVENTS ON ONE STREAM
* Each event must give exactly one rising edge within 3 us of its charge, and no edge may come elsewhere.
save xbench.xdut.xtrigger.fast trigger vddd
tran 20n 38u
let half = v(vddd)[0] / 2
let above = v(trigger) gt half
let points = length(above)
let rising = (above[1,points-1] - above[0,points-2]) gt 0.5
let edge_times = time[1,points-1]
let counted = 0
let wrong_1fc = 0
let wrong_06fc = 0
foreach at 2e-6 8e-6 14e-6 20e-6 26e-6 32e-6
  let inside = (edge_times gt $at) * (edge_times lt $at + 3e-6)
  let edges = floor(mean(rising * inside) * (points - 1) + 0.5)
  let counted = counted + edges
  let wrong_06fc = wrong_06fc + (edges ne 1)
  echo "0.6 fC at $at s: $&edges edges"
end
foreach at 5e-6 11e-6 17e-6 23e-6 29e-6 35e-6
  let inside = (edge_times gt $at) * (edge_times lt $at + 3e-6)
  let edges = floor(mean(rising * inside) * (points - 1) + 0.5)
  let counted = counted + edges
  let wrong_1fc = wrong_1fc + (edges ne 1)
  echo "1 fC at $at s: $&edges edges"
end
let all_edges = floor(mean(rising * (edge_times gt 0.3e-6)) * (points - 1) + 0.5)
let stray = all_edges - counted
let wrong_1fc = wrong_1fc + stray
let quiet = (time gt 0.3u) * (time lt 1.95u)
let fast = v(xbench.xdut.xtrigger.fast)
let count = mean(quiet) * length(quiet)
let average = mean(fast * quiet) * length(quiet) / count
let rms_uv = 1e6 * sqrt(mean(((fast - average) * quiet)^2) * length(quiet) / count)
echo "stray_edges = $&stray"
echo "quiet_noise_uv = $&rms_uv"
* Edges with no event count against the 1 fC figure.
echo "wrong_1fc = $&wrong_1fc"
echo "wrong_06fc = $&wrong_06fc"
.endc
.end
