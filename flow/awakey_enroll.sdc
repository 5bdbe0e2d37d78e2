# Awakey enrollment sequencer constraints

source /opt/signoff/sdc.tcl

current_design awakey_enroll

# Tester clock at 10 MHz
create_clock -name clk -period 100 [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Five percent on every cell and net, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Pin drive and load
set inputs [delete_from_list [all_inputs] [get_ports CLK]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets from the mean clock arrival, so that they follow the tree
set outside [at_mean_arrival clk]
set array_outputs [get_ports {DOUT[*] DONE}]
set tester_inputs [delete_from_list $inputs $array_outputs]
set_input_delay {*}$outside -max 20 $tester_inputs
set_input_delay {*}$outside -min 0 $tester_inputs

# DOUT and DONE come back within the 15 ns access of an RE launched a clock earlier
set_input_delay {*}$outside -max 30 $array_outputs
set_input_delay {*}$outside -min 0 $array_outputs

set_output_delay {*}$outside -max 20 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
