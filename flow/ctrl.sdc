current_design ctrl

# clocks
set period 16.0
create_clock -name clk_ref4 -period $period [get_ports clk_ref4]
create_clock -name clk_fb4 -period $period [get_ports clk_fb4]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# crossings
# The two dividers share no phase. Paths between the clocks are bounded by one period without
# clock latency, so a handshake's held bus has settled well before its flag has crossed two
# flops, and hold is not checked across them.
set_max_delay $period -ignore_clock_latency -from [get_clocks clk_ref4] -to [get_clocks clk_fb4]
set_max_delay $period -ignore_clock_latency -from [get_clocks clk_fb4] -to [get_clocks clk_ref4]
set_false_path -hold -from [get_clocks clk_ref4] -to [get_clocks clk_fb4]
set_false_path -hold -from [get_clocks clk_fb4] -to [get_clocks clk_ref4]

# inputs, the register port and the reset from the host in clk_ref4
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_input_delay -max 4.0 -clock clk_ref4 $inputs
set_input_delay -min 0.5 -clock clk_ref4 $inputs

# outputs, the analog controls and the read bus
set_load 0.02 [all_outputs]
set_output_delay -max 4.0 -clock clk_ref4 [all_outputs]
set_output_delay -min 0.0 -clock clk_ref4 [all_outputs]
