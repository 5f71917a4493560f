# kit_mult8 SDF and power at the typical corner

# Load the routed design
read_liberty $::env(ENERGY_LIBERTY)
read_verilog $::env(ENERGY_NETLIST)
link_design kit_mult8
read_spef $::env(ENERGY_SPEF)
read_sdc $::env(ENERGY_SDC)

# Write the SDF, or report power from the window's activity
switch $::env(ENERGY_STEP) {
  sdf {
    write_sdf -digits 4 -no_timestamp -no_version $::env(ENERGY_SDF)
  }
  power {
    read_vcd -scope $::env(ENERGY_SCOPE) $::env(ENERGY_VCD)
    report_power -digits 6
  }
  default {
    error "unknown step $::env(ENERGY_STEP)"
  }
}
