# kit_mult8 area

if {![info exists ::env(ODB)] || ![file exists $::env(ODB)]} {
    puts stderr "area: ODB is not set or names no file"
    exit 1
}
read_db $::env(ODB)
set block [ord::get_db_block]
set micron [expr double([$block getDefUnits])]

# Sum the placed cells apart from fill
set cells 0
set cell_area 0.0
set fill 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller]} {
        incr fill
        continue
    }
    incr cells
    set cell_area [expr $cell_area + [$master getWidth] * [$master getHeight] / $micron / $micron]
}
set core [$block getCoreArea]
set core_area [expr [$core dx] * [$core dy] / $micron / $micron]

puts [format "area: cells %d" $cells]
puts [format "area: fill_cells %d" $fill]
puts [format "area: cell_area_um2 %.4f" $cell_area]
puts [format "area: core_area_um2 %.4f" $core_area]
exit 0
