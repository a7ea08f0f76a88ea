# Test input: constraints of flow_tiny.v for flow/sta.tcl; no derate here (the script sets it).
create_clock -name clk -period 10 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} { set_propagated_clock [all_clocks] }
set_input_delay 1.0 -clock clk [get_ports d]
set_output_delay 1.0 -clock clk [get_ports q]
set_false_path -from [get_ports rst_n]
