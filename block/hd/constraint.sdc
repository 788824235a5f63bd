# The constraints of block/sta.tcl, for ORFS: combinational block, virtual clock,
# inputs at 0 with 50 ps transition, outputs required at 0 after the clock with 5 fF.
current_design adder8_hd
create_clock -name vclk -period 10.0
set_input_delay  0.0 -clock vclk [all_inputs]
set_output_delay 0.0 -clock vclk [all_outputs]
set_input_transition 0.05 [all_inputs]
set_load 0.005 [all_outputs]
