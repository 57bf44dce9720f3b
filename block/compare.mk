# lullclock_demo's core on sky130hd with the kit's own flip-flops, for reports/block_demo.md

include $(dir $(lastword $(MAKEFILE_LIST)))common.mk

# Read the core alone, since the wrapper may hold lullclock cells
export DESIGN_NAME = lullclock_demo_core
export VERILOG_FILES = $(BLOCK_HOME)/lullclock_demo_core.v
