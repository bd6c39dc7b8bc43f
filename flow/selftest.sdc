# Tester clock at the fastest permitted rate
current_design selftest

set period 1000.0
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Tester ports
set inputs [list test_rst_n test_start trip_test_pin reset_n]
set outputs [list trip_test test_done test_pass]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports $inputs]
set_load 0.01 [get_ports $outputs]
set_input_delay -clock clk -max [expr {0.2 * $period}] [get_ports $inputs]
set_input_delay -clock clk -min 0.0 [get_ports $inputs]
set_output_delay -clock clk -max [expr {0.2 * $period}] [get_ports $outputs]
set_output_delay -clock clk -min 0.0 [get_ports $outputs]
