# Two-cell carry path for the block timing tests, written by hand
create_clock -name virtual_clock -period 5
set_input_delay 0.5 -clock virtual_clock [get_ports ci]
set_output_delay 0.5 -clock virtual_clock [get_ports co]
set_input_transition 0.1 [get_ports ci]
set_load 0.01 [get_ports co]
