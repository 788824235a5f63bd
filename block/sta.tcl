# OpenSTA on the routed block, tt and ss. From the repo root, after `make -f block/Makefile pnr`:
#   DESIGN=ccs8 sta -no_init -exit block/sta.tcl
# Reads build/block/hulvet_tt.lib and _ss.lib (merged by block/merge.tcl), the netlist
# OpenROAD wrote after detailed routing (build/block/DESIGN_routed.v, block/netlist.tcl)
# and its parasitics (build/block/DESIGN.spef: estimate_parasitics over the routed nets'
# global-route topology with the RC per layer of our tech LEF, platform.tcl hv_set_rc).
# The block is combinational: a virtual clock, every input arrives at 0 with a 50 ps
# transition, every output is required at 0 after the clock and drives 5 fF.
# Prints HV_STA <corner> <critical path delay> ns <from> -> <to>; fails (exit 1) if any
# endpoint is unconstrained, any net lacks parasitics, or a file is missing.
# The sky130hd comparison (make -f block/Makefile hd) runs this same script with
# HV_STA_CORNERS "tt LIB", HV_STA_NETLIST, HV_STA_SPEF set to ORFS's results.
set root [file normalize [file join [file dirname [info script]] ..]]
set b $root/build/block
set design [expr {[info exists ::env(DESIGN)] ? $::env(DESIGN) : "ccs8"}]
proc fail {msg} { puts "HV_STA FAIL $msg"; exit 1 }
proc env {name default} { expr {[info exists ::env($name)] && $::env($name) ne "" ? $::env($name) : $default} }
set corners [env HV_STA_CORNERS [list tt $b/hulvet_tt.lib ss $b/hulvet_ss.lib]]
set netlist [env HV_STA_NETLIST $b/${design}_routed.v]
set spef    [env HV_STA_SPEF $b/$design.spef]
foreach f [list {*}[dict values $corners] $netlist $spef] {
    if {![file exists $f]} { fail "no $f: run make -f block/Makefile pnr DESIGN=$design" }
}
set in_delay  0.0
set out_delay 0.0
set in_slew   0.05
set out_load  0.005
set period    10.0

define_corners {*}[dict keys $corners]
dict for {c lib} $corners { read_liberty -corner $c $lib }
read_verilog $netlist
link_design $design
if {![read_spef $spef]} { fail "read_spef $spef" }

# supply ports of the routed netlist (inout VPWR, VGND) carry no signal
set sig_in  [lsearch -all -inline -not -regexp [lmap p [all_inputs] {get_full_name $p}]  {^(VPWR|VGND)$}]
set sig_out [lsearch -all -inline -not -regexp [lmap p [all_outputs] {get_full_name $p}] {^(VPWR|VGND)$}]
create_clock -name vclk -period $period
set_input_delay  $in_delay  -clock vclk [get_ports $sig_in]
set_output_delay $out_delay -clock vclk [get_ports $sig_out]
set_input_transition $in_slew [get_ports $sig_in]
set_load $out_load [get_ports $sig_out]
puts "HV_STA constraints: virtual clock vclk $period ns; input delay $in_delay ns, input transition\
 $in_slew ns on [llength $sig_in] inputs; output delay $out_delay ns, load [expr {$out_load * 1000}] fF on [llength $sig_out] outputs"

# nothing unconstrained, every net annotated
# check_setup returns 1 when it found nothing, else prints the endpoints and returns 0
set clean [sta::with_output_to_variable unc { check_setup -unconstrained_endpoints -verbose }]
if {$clean != 1 || [string trim $unc] ne ""} { fail "unconstrained endpoints:\n$unc" }
sta::with_output_to_variable ann { report_parasitic_annotation -report_unannotated }
if {![regexp {Found (\d+) unannotated drivers} $ann -> nun]} { fail "cannot read report_parasitic_annotation:\n$ann" }
if {![regexp {Found (\d+) partially unannotated drivers} $ann -> npart]} { set npart 0 }
# An unannotated driver whose net reaches no load pin and no port (an output the netlist
# leaves open, as Yosys does with some half-adder SUMs in the hd result) has no wire to
# annotate; it is named, not counted. Any other unannotated or partial driver fails.
set open {}
set real {}
foreach l [lrange [split $ann \n] 1 end] {
    set p [string trim $l]
    if {$p eq "" || [string match Found* $p]} continue
    set pin [get_pins -quiet $p]
    set net [expr {$pin eq "" ? "" : [get_nets -quiet -of_objects $pin]}]
    set loads [expr {$net eq "" ? {} : [concat [get_pins -quiet -of_objects $net -filter "direction == input"] \
                                               [get_ports -quiet -of_objects $net]]}]
    if {$net ne "" && [llength $loads] == 0} { lappend open $p } else { lappend real $p }
}
if {[llength $real] || $npart != 0 || [llength $open] != $nun} { fail "nets without parasitics:\n$ann" }
puts "HV_STA parasitics: every driver with a load annotated ([expr {$nun ? "$nun open outputs without a net to annotate: [join $open]" : "0 unannotated drivers"}])"

# OpenSTA keeps times in seconds inside; sta::time_sta_ui gives the user unit (ns)
proc worst {corner args} {
    set paths [find_timing_paths -corner $corner -path_delay max -group_path_count 1 -sort_by_slack {*}$args]
    if {[llength $paths] == 0} { fail "$corner: no timing path $args" }
    set p [lindex $paths 0]
    set pins [[$p path] pins]
    return [list [expr {[sta::time_sta_ui [$p data_arrival_time]] - $::in_delay}] \
        [get_full_name [lindex $pins end]] [get_full_name [lindex $pins 0]] [sta::time_sta_ui [$p slack]]]
}
foreach corner [dict keys $corners] {
    lassign [worst $corner] d from to slack
    puts [format "HV_STA %s critical path %.3f ns  %s -> %s  (slack %.3f ns at %.1f ns)" $corner $d $from $to $slack $period]
    # the adder's own outputs (the glue's cout_n hangs three inverters on cout)
    lassign [worst $corner -to [get_ports {sum[*] cout}]] d from to slack
    puts [format "HV_STA %s adder (sum, cout) critical path %.3f ns  %s -> %s" $corner $d $from $to]
    report_checks -corner $corner -path_delay max -fields {slew cap input_pins} -digits 3
}
exit 0
