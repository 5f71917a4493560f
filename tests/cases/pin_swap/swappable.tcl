# Swappable pins of every cell

source [file join [file dirname [info script]] load.tcl]

puts "swappable: begin"
rsz::report_swappable_pins
puts "swappable: end"
