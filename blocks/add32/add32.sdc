# Virtual clock
# add32 has no register, so a virtual clock times the ports
create_clock -name virtual_clock -period 5.0
set_input_delay 1.0 -clock virtual_clock [all_inputs]
set_output_delay 1.0 -clock virtual_clock [all_outputs]

# Port drive and loads
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]
