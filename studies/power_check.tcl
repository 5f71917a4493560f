# ks_xor2_1 power from simulated activity

# Load the Liberty and the one-cell netlist
read_liberty $::env(POWER_LIBERTY)
read_verilog $::env(POWER_NETLIST)
link_design $::env(POWER_DESIGN)

# Give read_vcd the clock that it requires. No pin carries it, so it sets no activity.
create_clock -name activity -period $::env(POWER_PERIOD)

# Drive and load the cell as the ngspice run does
set_input_transition $::env(POWER_SLEW) [all_inputs]
set_load $::env(POWER_LOAD) [all_outputs]

# Annotate every pin from the gate-level run
read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)
report_activity_annotation

# Report each pin's activity and the instance's power
foreach pin [get_pins $::env(POWER_INSTANCE)/*] {
  puts "activity [get_full_name $pin] [get_property $pin activity]"
}
report_power -instances [get_cells $::env(POWER_INSTANCE)] -digits 6
