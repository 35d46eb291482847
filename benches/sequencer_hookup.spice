* Sequencer and slow tester in the loop, through logic bridges at core supply levels.
* The deck drives rst_n and test_mode and reads valid, cell, lost, pileup, overload and the tester's strobe.
* CLOCK
* The 10 MHz clock reaches only the logic, so it stays a logic signal with 1 ns edges. An analog clock source
* would put four breakpoints in every period of the analog solution.
vclock_control clock_control 0 0.5
aclock clock_control d_clk clock
.model clock d_osc(cntl_array=[0 1] freq_array=[10e6 10e6] duty_cycle=0.5 init_phase=180
+ rise_delay=1n fall_delay=1n)

* BRIDGES AND LOGIC
* The sequencer and the tester run as their synthesised gates on XSPICE's event-driven primitives (make rtl
* writes build/chain_logic.spice). Co-simulating the RTL in Icarus through d_cosim forced a timepoint at every
* clock edge, ran at about 25 s per microsecond of the channel and lost time sync when ngspice rejected a step.
adigital [rst_n trigger over read_done test_mode] [d_rst_n d_trigger d_over d_read_done d_test_mode] to_logic
aanalog [d_valid d_cell d_lost d_pileup d_overload d_sample_a d_sample_b d_bleed_a d_bleed_b d_select_b
+ d_atest_en d_csa_reset d_csa_fast d_strobe d_tester_read] [valid cell lost pileup overload sample_a sample_b
+ bleed_a bleed_b select_b atest_en csa_reset csa_fast strobe read_done] from_logic
.model to_logic adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
* 5 ns edges, as a core-supply driver into the wire to the level shifters; 1 ns edges stalled the
* timestep at the release of a hold cell.
.model from_logic dac_bridge out_low=0 out_high={vddd} t_rise=5n t_fall=5n

* CELLS TRACKING AT THE START
* The logic's flops start at 0 and take their reset state only after time zero, and a cell in hold has no DC
* path on its hold node. The operating point is therefore taken with both cells tracking, as the sequencer
* holds them while rst_n is low. The deck adds the logic itself: benches/settled_start.spice, or the chip's
* own start-up in the startup bench.
.ic v(xbench.sample_a_pin)={vddd} v(xbench.sample_b_pin)={vddd} v(xbench.bleed_a_pin)={vddd}
+ v(xbench.bleed_b_pin)={vddd}

* LOADS OF THE LOGIC PINS
cvalid valid 0 20f
ccell cell 0 20f
clost lost 0 20f
cpileup pileup 0 20f
coverload overload 0 20f

