# ks_block flow configuration

export KNIT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

export DESIGN_NAME = ks_block
export DESIGN_NICKNAME = block
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(KNIT_ROOT)/flow/block/ks_block.v
export SDC_FILE = $(KNIT_ROOT)/flow/block/constraint.sdc

# Add the library's views
# This platform takes extra Liberty into LIB_FILES through ADDITIONAL_TYP_LIBS only.
export ADDITIONAL_LEFS = $(KNIT_ROOT)/lef/ks_xor2_1.lef $(KNIT_ROOT)/lef/ks_tapfill_1.lef
export ADDITIONAL_LIBS = $(KNIT_ROOT)/lib/knit_slice_typ_1p20V_27C.lib
export ADDITIONAL_TYP_LIBS = $(ADDITIONAL_LIBS)
export ADDITIONAL_GDS = $(KNIT_ROOT)/build/gds/ks_xor2_1.gds $(KNIT_ROOT)/build/gds/ks_tapfill_1.gds

# Put the core on the 0.48 um site grid and the 0.42 um Metal1 grid, 24 um inside the die
export DIE_AREA = 0 0 148.8 147.42
export CORE_AREA = 24.0 22.68 124.8 124.74

# Lay Metal2 tracks on the site grid and Metal1 and Metal3 tracks on the pin rows
export MAKE_TRACKS = $(KNIT_ROOT)/flow/make_tracks.tcl

# Fill with plain fill cells, since the kit's decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export PLACE_DENSITY = 0.60
export OR_SEED = 1
