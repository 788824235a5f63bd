# The block's timing constraints, one file for every design (sourced by block/flow.tcl in
# OpenROAD, block/sta.tcl in OpenSTA and block/hd/constraint.sdc in ORFS):
#   HV_CLOCK   the clock port (none: a combinational block, timed against a virtual clock)
#   HV_PERIOD  the clock period in ns (default 10)
# Every other input arrives with a 50 ps transition at 0 ns after the clock edge for a
# combinational block (so the worst input -> output path is the combinational delay), at
# 20 % of the period for a clocked one (as if from a register on the same, buffered clock:
# at 0 ns every input register would need hold buffers worth the whole clock-tree latency);
# every output is required at 0 ns after the edge and drives 5 fF (the specify-block load).
# A register path's slack gives the minimum period.
set hv_clock  [expr {[info exists ::env(HV_CLOCK)] ? $::env(HV_CLOCK) : ""}]
set hv_period [expr {[info exists ::env(HV_PERIOD)] && $::env(HV_PERIOD) ne "" ? $::env(HV_PERIOD) : 10.0}]
set hv_in_delay  [expr {$hv_clock ne "" ? round(200.0 * $hv_period) / 1000.0 : 0.0}]
set hv_out_delay 0.0
set hv_in_slew   0.05
set hv_out_load  0.005
# supply ports (inout VPWR, VGND of a routed netlist) carry no signal
set hv_sig_in  {}
foreach p [all_inputs] {
    set n [get_full_name $p]
    if {$n in [list VPWR VGND VPB VNB $hv_clock]} continue
    lappend hv_sig_in $n
}
set hv_sig_out {}
foreach p [all_outputs] {
    set n [get_full_name $p]
    if {$n in {VPWR VGND VPB VNB}} continue
    lappend hv_sig_out $n
}
if {$hv_clock ne ""} {
    if {[get_ports -quiet $hv_clock] eq ""} { error "constraints: HV_CLOCK=$hv_clock is not a port of the design" }
    create_clock -name clk -period $hv_period [get_ports $hv_clock]
    set_input_transition $hv_in_slew [get_ports $hv_clock]
} else {
    create_clock -name clk -period $hv_period
}
if {[llength $hv_sig_in]} {
    set_input_delay  $hv_in_delay -clock clk [get_ports $hv_sig_in]
    set_input_transition $hv_in_slew [get_ports $hv_sig_in]
}
if {[llength $hv_sig_out]} {
    set_output_delay $hv_out_delay -clock clk [get_ports $hv_sig_out]
    set_load $hv_out_load [get_ports $hv_sig_out]
}
