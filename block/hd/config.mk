# ORFS config for the sky130hd comparison of the block (make -f block/Makefile hd).
# Used as DESIGN_CONFIG of $(FLOW_HOME)/Makefile; block/Makefile sets HV_HD_DIR to this
# directory and WORK_HOME to build/block/hd, so nothing is written into $(FLOW_HOME).
export DESIGN_NAME     = adder8_hd
export DESIGN_NICKNAME = adder8_hd
export PLATFORM        = sky130hd
export VERILOG_FILES   = $(HV_HD_DIR)/adder8_hd.v
export SDC_FILE        = $(HV_HD_DIR)/constraint.sdc
# the utilization our flow aims at (block/flow.tcl HV_UTIL 0.45)
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.60
export PDN_TCL          = $(HV_HD_DIR)/pdn.tcl
# no port buffers: block/flow.tcl places none either
export DONT_BUFFER_PORTS = 1
