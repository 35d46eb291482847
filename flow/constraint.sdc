# CLOCK
create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set inputs [get_ports {rst_n trigger over read_done test_mode}]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat [get_ports clk] $inputs]
set_load 0.01 $outputs

# PORT DELAYS
# Budgets count from the registers' mean clock arrival once the tree is built.
# trigger, over and read_done are asynchronous and go to synchronisers, so their budget only bounds the wire.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 20.0 $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max 20.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
