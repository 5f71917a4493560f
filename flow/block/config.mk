# ks_block flow configuration

export KNIT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
include $(KNIT_ROOT)/flow/common.mk

export DESIGN_NAME = ks_block
export DESIGN_NICKNAME = block

export VERILOG_FILES = $(KNIT_ROOT)/flow/block/ks_block.v
export SDC_FILE = $(KNIT_ROOT)/flow/block/constraint.sdc

# Add the library's views
# This platform takes extra Liberty into LIB_FILES through ADDITIONAL_TYP_LIBS only.
export ADDITIONAL_LEFS = $(KNIT_ROOT)/lef/ks_xor2_1.lef $(KNIT_ROOT)/lef/ks_tapfill_1.lef
export ADDITIONAL_LIBS = $(KNIT_ROOT)/lib/knit_slice_typ_1p20V_27C.lib
export ADDITIONAL_TYP_LIBS = $(ADDITIONAL_LIBS)
export ADDITIONAL_GDS = $(KNIT_ROOT)/build/gds/ks_xor2_1.gds $(KNIT_ROOT)/build/gds/ks_tapfill_1.gds
