# The constraints of our flow for ORFS: block/constraints.tcl itself (HV_CLOCK, HV_PERIOD
# and HV_ROOT come from block/Makefile through the environment).
source $::env(HV_ROOT)/block/constraints.tcl
