# pa_seq timing, carrier divided by eight
current_design pa_seq

set period 3.28
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# Derate on every step and corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Output loads in pF: the gate charge that each control moves in pa_pwrdn over a full
# swing, the largest of tt, ss at 85 C and ff at -40 C (make pin-load), rounded up. ready
# leaves the amplifier and gets the benches' 10 fF.
set_load 0.034 [get_ports drv_on]
set_load 0.014 [get_ports rf_on]
set_load 0.018 [get_ports clamp]
set_load 0.037 [get_ports bias_on]
set_load 0.180 [get_ports fast]
set_load 0.010 [get_ports ready]
set_load 0.013 [get_ports lp_on]

set_input_delay -clock clk -max [expr {0.2 * $period}] [get_ports rst_n]
set_input_delay -clock clk -min 0 [get_ports rst_n]
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# en and lp are asynchronous and each enters through its own two-flop synchroniser, so
# they are bounded by one period to the first flop and have no hold check. The zero
# input delay only gives the ports an arrival for the bound.
set_input_delay -clock clk 0 [get_ports {en lp}]
set_max_delay $period -ignore_clock_latency -from [get_ports {en lp}]
set_false_path -hold -from [get_ports {en lp}]
