# kit_mult8 timing
current_design kit_mult8

# Time every path from input ports to output ports against a virtual clock
set period 2.5
create_clock -name virtual_clock -period $period
set_input_delay 0 -clock virtual_clock [all_inputs]
set_output_delay 0 -clock virtual_clock [all_outputs]

# Drive the inputs from kit inv_1 and load the outputs with four kit inv_1 inputs
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [all_inputs]
set_load [expr 4 * 0.0027] [all_outputs]
