# dtf_decoder constraints

source /opt/signoff/sdc.tcl

# Clock, 500 MHz at most
create_clock -name clk -period 2.0 [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# Drivers of the digital neighbour
set data_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $data_inputs

# Each steering bit drives the bit inverters of 1, 2 or 4 unit cells (about 35 fF each,
# estimated with Miller), the tap's own wire load of 29 to 53 fF and up to 0.1 pF of route
# across the filter.
foreach tap {1 2 3 4 5} {
  set_load 0.17 [get_ports "steer${tap}[0]"]
  set_load 0.22 [get_ports "steer${tap}[1]"]
  set_load 0.30 [get_ports "steer${tap}[2]"]
}

# The termination bits run to the switches of all four far ends
set_load 0.25 [get_ports {term_set*}]

# Port budgets from the neighbour's registers, timed against the mean clock arrival
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 0.8 $data_inputs
set_input_delay {*}$outside -min 0.1 $data_inputs
set_output_delay {*}$outside -max 0.6 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
