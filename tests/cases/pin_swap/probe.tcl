# Pin swap probe

source [file join [file dirname [info script]] load.tcl]
read_sdc $here/probe.sdc

# Place the six cells on the slice grid
initialize_floorplan -site CoreSite -die_area {0 0 30.24 30.24} -core_area {3.84 3.78 26.4 26.46}
source $here/../../../flow/make_tracks.tcl
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -skip_initial_place -density 0.5
detailed_placement
set_wire_rc -layer Metal2
estimate_parasitics -placement

# List the net on every signal pin
proc list_pins {stage} {
  foreach instance [get_cells *] {
    set cell [get_property $instance ref_name]
    foreach pin [get_pins -of_objects $instance -filter "direction == input || direction == output"] {
      puts "pin $stage [get_full_name $pin] [get_full_name [get_nets -of_objects $pin]] $cell"
    }
  }
}

list_pins before

# Repair setup with the given moves
set options [list -setup -sequence $::env(PIN_SWAP_SEQUENCE) -verbose]
if {$::env(PIN_SWAP_SKIP)} {
  lappend options -skip_pin_swap
}
puts "probe: repair_timing $options"
repair_timing {*}$options

list_pins after
puts "probe: end"
