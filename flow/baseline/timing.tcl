# kit_mult8 timing at one corner

foreach name {LIBERTY NETLIST SPEF SDC} {
    if {![info exists ::env($name)] || ![file exists $::env($name)]} {
        puts stderr "timing: $name is not set or names no file"
        exit 1
    }
}

# Read the routed netlist with its parasitics
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design kit_mult8
read_spef $::env(SPEF)
read_sdc $::env(SDC)

# Report the slowest path to each of the ten slowest outputs
puts "timing: liberty $::env(LIBERTY)"
report_checks -path_delay max -group_path_count 10 -endpoint_path_count 1 -digits 4
report_check_types -max_slew -max_capacitance -violators
exit 0
