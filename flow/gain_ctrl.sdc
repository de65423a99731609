# Gain-control constraints
current_design gain_ctrl

# phi1 at 40 MHz
create_clock -name phi1 -period 25 [get_ports phi1]
set_clock_uncertainty 0.1 [get_clocks phi1]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks phi1]
}

# port drive and load
set inputs [get_ports {code[*] trk_req rst_n}]
set_driving_cell -lib_cell sg13g2_buf_4 $inputs
set_load 0.01 [all_outputs]

# inputs, from 0 to 5 ns after the rise of phi1
set_input_delay -min 0 -clock phi1 $inputs
set_input_delay -max 5 -clock phi1 $inputs

# outputs, settled before phi1 falls 11.5 ns after its rise
set_output_delay -min 0 -clock phi1 [all_outputs]
set_output_delay -max 13.5 -clock phi1 [all_outputs]
