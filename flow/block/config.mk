# ks_block flow configuration

export KNIT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
include $(KNIT_ROOT)/flow/common.mk

export DESIGN_NAME = ks_block
export DESIGN_NICKNAME = block

export VERILOG_FILES = $(KNIT_ROOT)/flow/block/ks_block.v
export SDC_FILE = $(KNIT_ROOT)/flow/block/constraint.sdc

# Keep repair_timing from swapping pins, since moving one rail of a dual-rail pair to another pin
# leaves an illegal rail state that LVS cannot see. repair_timing drops its swap move under this flag
# even where the flow's floorplan step names swap in the move sequence.
export SKIP_PIN_SWAP = 1

# Add the library's views
# This platform takes extra Liberty into LIB_FILES through ADDITIONAL_TYP_LIBS only.
export ADDITIONAL_LEFS = $(KNIT_ROOT)/lef/ks_xor2_1.lef $(KNIT_ROOT)/lef/ks_ppg_1.lef $(KNIT_ROOT)/lef/ks_regen_1.lef $(KNIT_ROOT)/lef/ks_tapfill_1.lef
export ADDITIONAL_LIBS = $(KNIT_ROOT)/lib/knit_slice_typ_1p20V_27C.lib
export ADDITIONAL_TYP_LIBS = $(ADDITIONAL_LIBS)
export ADDITIONAL_GDS = $(KNIT_ROOT)/build/gds/ks_xor2_1.gds $(KNIT_ROOT)/build/gds/ks_ppg_1.gds $(KNIT_ROOT)/build/gds/ks_regen_1.gds $(KNIT_ROOT)/build/gds/ks_tapfill_1.gds
