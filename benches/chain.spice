ginger-peak chain: four events through the whole channel with the sequencer and a slow tester
.include $ROOT/design/ginger_peak.spice
.include $ROOT/benches/fixture.spice

xbench in trigger out atest sample_a sample_b bleed_a bleed_b select_b atest_en csa_reset csa_fast
+ vdda vddd fixture ileak=1n

* EVENTS: 2 FC AT 60 US, 30 FC AT 70 US, 15 FC AT 75 US, 10 FC AT 85 US
iq in 0 pwl(0 0 60u 0 60.001u 0.1u 60.02u 0.1u 60.021u 0
+ 70u 0 70.001u 1.5u 70.02u 1.5u 70.021u 0
+ 75u 0 75.001u 0.75u 75.02u 0.75u 75.021u 0
+ 85u 0 85.001u 0.5u 85.02u 0.5u 85.021u 0)

* CLOCK AND RESET
vclock clock_source 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
rclock clock_source clk 1k
vreset rst_n 0 pwl(0 0 2u 0 2.001u {vddd})
vtest_mode test_mode 0 0

* SEQUENCER AND TESTER THROUGH BRIDGES AT CORE SUPPLY LEVELS
adigital [clk rst_n trigger read_done test_mode] [d_clk d_rst_n d_trigger d_read_done d_test_mode] to_logic
aanalog [d_valid d_cell d_lost d_pileup d_sample_a d_sample_b d_bleed_a d_bleed_b d_select_b d_atest_en
+ d_csa_reset d_csa_fast d_strobe d_tester_read] [valid cell lost pileup sample_a sample_b bleed_a bleed_b
+ select_b atest_en csa_reset csa_fast strobe read_done] from_logic
asequencer [d_clk d_rst_n d_trigger d_read_done d_test_mode] [d_valid d_cell d_lost d_pileup d_sample_a
+ d_sample_b d_bleed_a d_bleed_b d_select_b d_atest_en d_csa_reset d_csa_fast d_strobe d_tester_read] sequencer
.model to_logic adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
.model from_logic dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer_cosim.vvp"]

* LOADS OF THE LOGIC PINS
cvalid valid 0 20f
ccell cell 0 20f
clost lost 0 20f
cpileup pileup 0 20f

.control
save out strobe valid cell lost pileup v.xbench.xdetector.vsense#branch
tran 10n 95u
meas tran leakage find i(v.xbench.xdetector.vsense) at=1u
let leakage_na = leakage * 1e9
echo "leakage_na = $&leakage_na"
if abs(leakage_na - 1) > 0.05
  echo "ERROR: the detector leaks $&leakage_na nA, 1 nA was asked"
  quit 1
end
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata chain.dat v(out) v(strobe)
meas tran lost_flag max v(lost)
meas tran pileup_flag max v(pileup)
.endc
.end
