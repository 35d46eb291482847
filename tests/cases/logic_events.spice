sequencer gates on XSPICE primitives: known event times
.param vddd=1.2
.include @LOGIC@
vclock_control clock_control 0 0.5
aclock clock_control d_clk clock
.model clock d_osc(cntl_array=[0 1] freq_array=[10e6 10e6] duty_cycle=0.5 init_phase=180 rise_delay=1n fall_delay=1n)
vrst rst_n 0 pwl(0 0 5u 0 5.001u {vddd})
vtest test_mode 0 0
vtrig trigger 0 pwl(0 0 260u 0 260.001u {vddd} 260.5u {vddd} 260.501u 0
+ 263u 0 263.001u {vddd} 263.3u {vddd} 263.301u 0
+ 263.6u 0 263.601u {vddd} 263.9u {vddd} 263.901u 0
+ 275u 0 275.001u {vddd} 275.5u {vddd} 275.501u 0
+ 300u 0 300.001u {vddd} 300.5u {vddd} 300.501u 0
+ 302.2u 0 302.201u {vddd} 302.7u {vddd} 302.701u 0
+ 320.5u 0 320.501u {vddd} 321u {vddd} 321.001u 0)
vover over 0 pwl(0 0 320u 0 320.001u {vddd} 321u {vddd} 321.001u 0)
aadc [rst_n trigger over read_done test_mode] [d_rst_n d_trigger d_over d_read_done d_test_mode] adc_vddd
.model adc_vddd adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
adac [d_valid d_cell d_lost d_pileup d_overload d_sample_a d_sample_b d_bleed_a d_bleed_b d_select_b d_atest_en d_csa_reset
+ d_csa_fast d_strobe d_tester_read]
+ [valid cell lost pileup overload sample_a sample_b bleed_a bleed_b select_b atest_en csa_reset csa_fast strobe read_done]
+ dac_vddd
.model dac_vddd dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n
xlogic d_clk d_trigger d_rst_n d_over d_read_done d_test_mode d_valid d_cell d_lost d_pileup d_overload d_sample_a
+ d_sample_b d_bleed_a d_bleed_b d_select_b d_atest_en d_csa_reset d_csa_fast d_strobe d_tester_read chain_logic
.control
tran 10n 335u
meas tran csa_reset_us when v(csa_reset)=0.6 fall=1
meas tran csa_fast_us when v(csa_fast)=0.6 fall=1
meas tran peak_a_us when v(bleed_a)=0.6 fall=1
meas tran hold_a_us when v(sample_a)=0.6 fall=1
meas tran hold_b_us when v(sample_b)=0.6 fall=1
meas tran pileup_us when v(pileup)=0.6 rise=1
meas tran strobe_1_us when v(strobe)=0.6 rise=1
meas tran read_1_us when v(read_done)=0.6 rise=1
meas tran read_2_us when v(read_done)=0.6 rise=2
meas tran select_b_us when v(select_b)=0.6 rise=1
meas tran guard_hold_us when v(sample_b)=0.6 fall=2
meas tran guard_pileup_us when v(pileup)=0.6 rise=2
meas tran guard_shown_v find v(select_b) at=304u
meas tran guard_pileup_v find v(pileup) at=304u
meas tran quiet_shown_v find v(select_b) at=308u
meas tran quiet_pileup_v find v(pileup) at=308u
meas tran idle_pileup_v find v(pileup) at=314u
meas tran overload_early_v max v(overload) from=5u to=320u
meas tran overload_us when v(overload)=0.6 rise=1
meas tran overload_read_us when v(overload)=0.6 fall=1
.endc
.end
