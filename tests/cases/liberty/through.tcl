# Time one ks_xor2_1 through each input rail

read_liberty $env(THROUGH_LIBERTY)
read_verilog $env(THROUGH_NETLIST)
link_design through_a_n
create_clock -name virtual_clock -period 2.0
set_input_delay 0 -clock virtual_clock [all_inputs]
set_output_delay 0 -clock virtual_clock [all_outputs]
set_input_transition 0.03 [all_inputs]
set_load 0.003 [all_outputs]

# Report each rail's longest path, or that it has none
foreach rail {A A_N B B_N} {
  puts "rail $rail"
  report_checks -through [get_pins cell/$rail] -format end
}
