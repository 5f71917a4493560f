# kit_mult8 flow configuration

export KNIT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
include $(KNIT_ROOT)/flow/common.mk

export DESIGN_NAME = kit_mult8
export DESIGN_NICKNAME = baseline

export VERILOG_FILES = $(KNIT_ROOT)/flow/baseline/kit_mult8.v
export SDC_FILE = $(KNIT_ROOT)/flow/baseline/constraint.sdc
