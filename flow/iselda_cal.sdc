# iselda_cal: constraints for the stock flow and for the flow bench's timing (flow/sta.tcl).
# Units: ns and pF (the kit's Liberty). Read with ::clock_tree_built = 1 once the clock tree exists.

# The bench's 2 MHz clock.
create_clock -name clk -period 500 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
# 0.2 ns of setup and 0.05 ns of hold uncertainty: the bench clock's jitter at the pin.
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5 % derate on cells and wires: late paths 1.05, early paths 0.95, at both Liberty corners.
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Ports: driven by a kit buffer of strength 4 (the microcontroller's logic, and the bench's clock); each output
# loads one level shifter of the analog macro (iselda_lsup, a kit gate's input) plus its wire: 10 fF.
set inputs [list [get_ports rst_n] [get_ports cmp] {*}[get_ports code*]]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.010 $outputs

# Port budgets count from the tree's mean arrival at the registers (the signoff tool's helper).
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Outputs (dac, cal, trim, done) drive the analog macro's level shifters and the MSB switch drivers, whose delay
# is held to 8 ns (design review R6): the logic's clocked outputs must reach the shifters 8 ns before the next
# clock edge, so that a trial code is applied at the start of its decision window. The analog side has no
# clock and no hold requirement: -min 0 keeps a hold check at the port without a budget.
set_output_delay {*}$outside -max 8.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# cmp is the comparator's level-shifted output, asynchronous to clk: it reaches only the two-flop synchroniser's
# first register (cmp_sync[0]), whose metastability the second register absorbs. Its arrival time bears on no
# clocked path, so the path into that first flop is false.
set_false_path -from [get_ports cmp]

# rst_n is asserted asynchronously and released synchronously by the two-flop reset synchroniser (rst_sync):
# it reaches only the asynchronous clear of rst_sync and cmp_sync, so its release time bears on no clocked path.
# The internal reset run_n (rst_sync[1]) is a clocked path and is timed (recovery and removal).
set_false_path -from [get_ports rst_n]

# code -> dac is combinational by design (the code path works with the clock stopped): code comes from the
# microcontroller at any time, and dac follows it through the mux once calibration is done. Its budget is
# 20 ns from code to the level shifter's output, of the 100 ns settling budget: the output delay of 8 ns above
# counts in it, so the mux and wires get 12 ns. A combinational path to an unclocked analog input has no
# hold requirement.
set_max_delay 20.0 -from [get_ports code*] -to [get_ports dac*]
set_false_path -hold -from [get_ports code*]
