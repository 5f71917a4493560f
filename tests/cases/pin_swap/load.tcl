# Pin swap probe design

set here [file dirname [file normalize [info script]]]
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

# Read the kit's and the library's LEF, since the resizer only sees cells with a LEF master
read_lef $kit/lef/sg13g2_tech.lef
read_lef $kit/lef/sg13g2_stdcell.lef
foreach lef $::env(PIN_SWAP_LEFS) {
  read_lef $lef
}

# Read the typical Liberty of both libraries
read_liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
foreach liberty $::env(PIN_SWAP_LIBERTY) {
  read_liberty $liberty
}

# Link the probe, since the resizer's commands need a linked design
read_verilog $here/probe.v
link_design probe
