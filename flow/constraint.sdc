# vref_ctrl at 50 MHz; ports budgeted at 20% of the period
current_design vref_ctrl

set period 20.0
set io_delay [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# inputs from a buffer of the chip's logic, outputs into the trim and mode switches
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_load 0.02 [all_outputs]

set_input_delay $io_delay -clock clk $inputs
set_output_delay $io_delay -clock clk [all_outputs]
