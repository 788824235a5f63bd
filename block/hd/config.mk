# ORFS config for the sky130hd comparison of a block (make -f block/Makefile hd DESIGN=...).
# Used as DESIGN_CONFIG of $(FLOW_HOME)/Makefile; block/Makefile sets HV_HD_DIR to this
# directory, HV_HD_NAME / HV_HD_RTL to the design and its RTL, HV_ROOT to the repo, and
# WORK_HOME to build/block/hd, so nothing is written into $(FLOW_HOME).
export DESIGN_NAME     = $(HV_HD_NAME)
export DESIGN_NICKNAME = $(HV_HD_NAME)
export PLATFORM        = sky130hd
export VERILOG_FILES   = $(HV_HD_RTL)
# the same constraints as ours: block/constraints.tcl (HV_CLOCK, HV_PERIOD from the env)
export SDC_FILE        = $(HV_HD_DIR)/constraint.sdc
# the utilization our flow aims at (block/flow.tcl HV_UTIL 0.45)
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.60
export PDN_TCL          = $(HV_HD_DIR)/pdn.tcl
# no port buffers: block/flow.tcl places none either
export DONT_BUFFER_PORTS = 1
export HV_ROOT := $(HV_ROOT)
# ABC's delay target: the period, as block/synth.tcl gives ours (-D)
export ABC_CLOCK_PERIOD_IN_PS = $(shell awk 'BEGIN { print int($(or $(HV_PERIOD),10) * 1000) }')
# threads: ORFS takes every core by default; the block flow's share is HV_THREADS (default 1)
export NUM_CORES = $(or $(HV_THREADS),1)
