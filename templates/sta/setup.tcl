# DESIGN AND TIMING SET-UP
read_liberty $liberty
read_verilog $netlist
link_design $top
create_clock -name virtual -period $timing_period
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition $input_slew [all_inputs]
set_load $output_load [all_outputs]
