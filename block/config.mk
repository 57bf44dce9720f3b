# lullclock_demo on sky130hd, every flip-flop a lullclock__saff_1

include $(dir $(lastword $(MAKEFILE_LIST)))common.mk

export DESIGN_NAME = lullclock_demo
export VERILOG_FILES = $(BLOCK_HOME)/lullclock_demo.v $(BLOCK_HOME)/lullclock_demo_core.v

# lullclock row cells; each one needs an instance in the block
LULLCLOCK_CELLS = lullclock__saff_1 lullclock__inv_1 lullclock__buf_1 lullclock__clkbuf_1

# lullclock views, as built
export ADDITIONAL_LEFS = $(LULLCLOCK_CELLS:%=$(PROJECT_HOME)/build/views/lef/%.lef)
export ADDITIONAL_LIBS = $(PROJECT_HOME)/build/views/lib/lullclock__tt_025C_1v80.lib
export ADDITIONAL_GDS = $(LULLCLOCK_CELLS:%=$(PROJECT_HOME)/build/gds/%.gds)

# Clock tree of lullclock clock buffers
export CTS_BUF_LIST = lullclock__clkbuf_1

# Set lullclock inverters and buffers dont_touch before floorplan repair and global placement
# remove buffers, then connect their supplies after the PDN's global connection skipped them
export PRE_FLOORPLAN_TCL = $(BLOCK_HOME)/keep_lullclock.tcl
export POST_PDN_TCL = $(BLOCK_HOME)/connect_lullclock.tcl

# Exclude every kit flip-flop, latch and scan flip-flop, so that Yosys maps to lullclock__saff_1
include $(BLOCK_HOME)/kit_sequential.mk
export DONT_USE_CELLS += $(KIT_SEQUENTIAL)

# Exclude every kit inverter and buffer, so that logic, repair and CTS use lullclock's
include $(BLOCK_HOME)/kit_buffers.mk
export DONT_USE_CELLS += $(KIT_BUFFERS)
