* The channel starts from its settled operating point, and the sequencer takes events 5 us after rst_n.
* Start-up has its own bench. Here the CSA's csa_reset and csa_fast pins are held low, and settled_logic's
* start-up windows (csa_reset for 1 cycle, csa_fast for 2, events taken 5 us after rst_n) reach no pin. The
* deck connects the fixture's csa_reset and csa_fast to csa_held and includes benches/sequencer_hookup.spice.
xlogic d_clk d_trigger d_rst_n d_over d_read_done d_test_mode d_valid d_cell d_lost d_pileup d_overload
+ d_sample_a d_sample_b d_bleed_a d_bleed_b d_select_b d_atest_en d_csa_reset d_csa_fast d_strobe d_tester_read
+ settled_logic
.include $ROOT/build/settled_logic.spice
vcsa_held csa_held 0 0
ccsa_reset csa_reset 0 20f
ccsa_fast csa_fast 0 20f
