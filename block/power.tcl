# Energy per clock cycle of a routed clocked block, OpenSTA with the tt Liberty:
#   DESIGN=radd8 HV_CLOCK=clk HV_PERIOD=2.5 sta -no_init -exit block/power.tcl
# (make -f block/Makefile power; the hd comparison runs it with HV_STA_CORNERS/NETLIST/SPEF
# set to ORFS's results, as block/sta.tcl). Every data input toggles with probability 0.5
# per cycle (set_power_activity -input -activity 0.5: transitions per clock period;
# the clock net is timed by its clock);
# report_power sums the cells' internal power (the Liberty's tables), the switching power
# 1/2 C V^2 of every net (Liberty pin capacitance + routed wire capacitance from the SPEF,
# input ports' nets included: the drivers' share) and leakage. Energy per cycle = total
# power x period: one addition per cycle. Writes HV_POWER lines to build/block/DESIGN.power.log.
set root [file normalize [file join [file dirname [info script]] ..]]
set b $root/build/block
set design [expr {[info exists ::env(DESIGN)] ? $::env(DESIGN) : "radd8"}]
proc env {name default} { expr {[info exists ::env($name)] && $::env($name) ne "" ? $::env($name) : $default} }
set corners [env HV_STA_CORNERS [list tt $b/hulvet_tt.lib]]
set netlist [env HV_STA_NETLIST $b/${design}_routed.v]
set spef    [env HV_STA_SPEF $b/$design.spef]
set log     [env HV_POWER_LOG $b/$design.power.log]
read_liberty [lindex $corners 1]
read_verilog $netlist
link_design $design
read_spef $spef
source $root/block/constraints.tcl
if {$hv_clock eq ""} { puts "HV_POWER FAIL $design has no clock (HV_CLOCK)"; exit 1 }
set_propagated_clock [all_clocks]
set_power_activity -input -activity 0.5
set rep [sta::with_output_to_variable r { report_power -digits 6 }]
puts $r
if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $r -> pint psw pleak ptot]} { puts "HV_POWER FAIL cannot read report_power"; exit 1 }
set e [expr {$ptot * $hv_period * 1e-9 * 1e12}]
set lines [list \
    [format "HV_POWER energy per cycle %.4f pJ at %.3g ns (total %.4g W: internal %.4g, switching %.4g, leakage %.3g)" $e $hv_period $ptot $pint $psw $pleak] \
    "HV_POWER method: OpenSTA report_power on the routed netlist and SPEF with the tt Liberty, every data input toggling with probability 0.5 per cycle, energy per addition = total power x clock period ($hv_period ns): the cells' internal power from their Liberty tables, 1/2 C V^2 on every net (Liberty pin capacitance + routed wire capacitance, input ports' nets included), leakage. Not a SPICE run: the Liberty's input capacitance of a transmission-gate input is its gate share only, so the charge our TG cells draw through their inputs is undercounted (FIELD_NOTES: 18 fJ more from the data source on a TG mux at 4 fF)."]
set h [open $log w]; puts $h [join $lines \n]; close $h
puts [join $lines \n]
