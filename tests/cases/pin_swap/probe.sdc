# Pin swap probe timing
current_design probe

# Make a late by 0.12 ns of a 0.25 ns clock, so the path through ks_xor2_1 fails setup
create_clock -name virtual_clock -period 0.25
set_input_delay 0 -clock virtual_clock [all_inputs]
set_input_delay 0.12 -clock virtual_clock [get_ports a]
set_output_delay 0 -clock virtual_clock [all_outputs]
