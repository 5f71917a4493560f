# kit_mult8 flow configuration

export KNIT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

export DESIGN_NAME = kit_mult8
export DESIGN_NICKNAME = baseline
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(KNIT_ROOT)/flow/baseline/kit_mult8.v
export SDC_FILE = $(KNIT_ROOT)/flow/baseline/constraint.sdc

# Put the core on the 0.48 um site grid and the 0.42 um Metal1 grid, 24 um inside the die
export DIE_AREA = 0 0 148.8 147.42
export CORE_AREA = 24.0 22.68 124.8 124.74

# Use the same tracks and fill as the block
export MAKE_TRACKS = $(KNIT_ROOT)/flow/make_tracks.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export PLACE_DENSITY = 0.60
export OR_SEED = 1
