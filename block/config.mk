# lullclock_demo on sky130hd, every flip-flop a lullclock__saff_1

include $(dir $(lastword $(MAKEFILE_LIST)))common.mk

export DESIGN_NAME = lullclock_demo
export VERILOG_FILES = $(BLOCK_HOME)/lullclock_demo.v $(BLOCK_HOME)/lullclock_demo_core.v

# lullclock views, as built
export ADDITIONAL_LEFS = $(PROJECT_HOME)/build/views/lef/lullclock__saff_1.lef
export ADDITIONAL_LIBS = $(PROJECT_HOME)/build/views/lib/lullclock__tt_025C_1v80.lib
export ADDITIONAL_GDS = $(PROJECT_HOME)/build/gds/lullclock__saff_1.gds

# Exclude every kit flip-flop, latch and scan flip-flop, so that Yosys maps to lullclock__saff_1
include $(BLOCK_HOME)/kit_sequential.mk
export DONT_USE_CELLS += $(KIT_SEQUENTIAL)
