# Flow settings that lullclock_demo and its kit comparison share

BLOCK_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_HOME := $(abspath $(BLOCK_HOME)/..)

export PLATFORM = sky130hd
export SDC_FILE = $(BLOCK_HOME)/lullclock_demo.sdc
export CORE_UTILIZATION = 40
