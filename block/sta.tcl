# OpenSTA on the routed block, tt and ss, for any design. From the repo root, after
# `make -f block/Makefile pnr DESIGN=...`:   DESIGN=ccs8 sta -no_init -exit block/sta.tcl
# Reads build/block/hulvet_tt.lib and _ss.lib (merged by block/merge.tcl), the netlist
# OpenROAD wrote after detailed routing (build/block/DESIGN_routed.v, block/netlist.tcl)
# and its parasitics (build/block/DESIGN.spef: estimate_parasitics over the routed nets'
# global-route topology with the RC per layer of our tech LEF, platform.tcl hv_set_rc).
# Constraints: block/constraints.tcl (HV_CLOCK, HV_PERIOD; no clock = a virtual one).
# Prints per corner the critical path, the worst path of each group that exists
# (in->out, in->reg, reg->reg, reg->out), the minimum period (period - worst setup slack),
# the worst hold slack with a clock, and the max-slew / max-cap violations against the
# Liberty's limits. Fails (exit 1) if any endpoint is unconstrained, any net lacks
# parasitics, a file is missing, or a corner fails what it signs off (tech/corners.tcl
# sta_signoff: setup at tt; hold, slew and capacitance at every corner); the rest is
# reported only. HV_STA_CORNERS names each corner as tech/corners.tcl does, or tt / ss for
# the graded corners (their `lib`). `make -f block/Makefile sta-corners` runs all five.
# The sky130hd comparison (make -f block/Makefile hd) runs this same script with
# HV_STA_CORNERS "tt LIB", HV_STA_NETLIST, HV_STA_SPEF set to ORFS's results.
set root [file normalize [file join [file dirname [info script]] ..]]
set b $root/build/block
set design [expr {[info exists ::env(DESIGN)] ? $::env(DESIGN) : "ccs8"}]
proc fail {msg} { puts "HV_STA FAIL $msg"; exit 1 }
proc env {name default} { expr {[info exists ::env($name)] && $::env($name) ne "" ? $::env($name) : $default} }
set corners [env HV_STA_CORNERS [list tt $b/hulvet_tt.lib ss $b/hulvet_ss.lib]]
# what each corner signs off (the graded corners also by their short name)
source $root/tech/corners.tcl
proc signoff {corner} {
    if {[dict exists $::T::sta_signoff $corner]} { return [dict get $::T::sta_signoff $corner] }
    dict for {name c} $::T::corners {
        if {[dict get $c lib] eq $corner && [dict exists $::T::sta_signoff $name]} { return [dict get $::T::sta_signoff $name] }
    }
    fail "corner $corner has no line in tech/corners.tcl's sta_signoff"
}
foreach c [dict keys $corners] { signoff $c }
set netlist [env HV_STA_NETLIST $b/${design}_routed.v]
set spef    [env HV_STA_SPEF $b/$design.spef]
foreach f [list {*}[dict values $corners] $netlist $spef] {
    if {![file exists $f]} { fail "no $f: run make -f block/Makefile pnr DESIGN=$design" }
}
define_corners {*}[dict keys $corners]
dict for {c lib} $corners { read_liberty -corner $c $lib }
read_verilog $netlist
link_design $design
if {![read_spef $spef]} { fail "read_spef $spef" }

source $root/block/constraints.tcl
if {$hv_clock ne ""} { set_propagated_clock [all_clocks] }
puts "HV_STA constraints: [expr {$hv_clock eq "" ? "virtual clock" : "clock $hv_clock"}] $hv_period ns; input delay $hv_in_delay ns,\
 transition $hv_in_slew ns on [llength $hv_sig_in] inputs; output delay $hv_out_delay ns, load [expr {$hv_out_load * 1000}] fF on [llength $hv_sig_out] outputs"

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

# OpenSTA keeps times in seconds inside; sta::time_sta_ui gives the user unit (ns).
# A path's delay: its data arrival minus the launch (input delay, or the clock edge at the
# register: the clock network's latency is part of a register path as it is of the period)
proc worst {corner args} {
    set paths [find_timing_paths -corner $corner -path_delay max -group_path_count 1 -sort_by_slack {*}$args]
    if {[llength $paths] == 0} { return {} }
    set p [lindex $paths 0]
    set pins [[$p path] pins]
    return [list [sta::time_sta_ui [$p data_arrival_time]] \
        [get_full_name [lindex $pins end]] [get_full_name [lindex $pins 0]] [sta::time_sta_ui [$p slack]]]
}
set regs [all_registers]
set ok 1
set groups [list in->out [list -from [all_inputs] -to [all_outputs]]]
if {[llength $regs]} {
    lappend groups in->reg [list -from [all_inputs] -to [all_registers -data_pins]] \
        reg->reg [list -from [all_registers -clock_pins] -to [all_registers -data_pins]] \
        reg->out [list -from [all_registers -clock_pins] -to [all_outputs]]
}
foreach corner [dict keys $corners] {
    set w [worst $corner]
    if {$w eq ""} { fail "$corner: no timing path" }
    lassign $w d from to slack
    set critical [list $d $from $to]
    puts [format "HV_STA %s critical path %.3f ns  %s -> %s  (slack %.3f ns at %.1f ns)" $corner $d $from $to $slack $hv_period]
    foreach {g sel} $groups {
        set w [worst $corner {*}$sel]
        if {$w eq ""} continue
        lassign $w d from to s
        puts [format "HV_STA %s %s %.3f ns  %s -> %s  (slack %.3f ns)" $corner $g $d $from $to $s]
    }
    set minper [expr {$hv_period - $slack}]
    if {$hv_clock ne ""} { puts [format "HV_STA %s min period %.3f ns (%.1f MHz)" $corner $minper [expr {1000.0 / $minper}]] }
    set role [signoff $corner]
    if {$slack < 0} {
        if {"setup" ni $role} {
            puts "HV_STA note: $corner setup slack $slack ns at $hv_period ns (this corner reports setup, it does not sign it off)"
        } elseif {[env HV_STA_MEASURE 0]} {
            # the hd comparison only measures (HV_STA_MEASURE=1): its figure is the min period
            puts "HV_STA note: $corner setup slack $slack ns at $hv_period ns (measured, not checked)"
        } else {
            set ok 0; puts "HV_STA FAIL $corner setup slack $slack ns at $hv_period ns"
        }
    }
    set hs ""
    if {[llength $regs]} {
        set hp [find_timing_paths -corner $corner -path_delay min -group_path_count 1 -sort_by_slack]
        set hs [sta::time_sta_ui [[lindex $hp 0] slack]]
        set hpins [[[lindex $hp 0] path] pins]
        puts [format "HV_STA %s worst hold slack %.3f ns  %s -> %s" $corner $hs [get_full_name [lindex $hpins end]] [get_full_name [lindex $hpins 0]]]
        if {$hs < 0} {
            if {"hold" in $role} { set ok 0; puts "HV_STA FAIL $corner hold slack $hs ns" } else { puts "HV_STA note: $corner hold slack $hs ns (reported only)" }
        }
    }
    # this corner's max-slew and max-cap violators against its own Liberty's limits
    # (the body runs in with_output_to_variable's own scope: the corner goes in by value)
    # every pin's check, the violations counted here: -violators (and OpenSTA's
    # violation counts) drop a capacitance up to about 1 fF over its limit (a fuzzy
    # compare in farads: 19.07 fF passed a limit of 18.5 fF, 18.0 failed)
    sta::with_output_to_variable v [list report_check_types -corner $corner -max_slew -max_capacitance -max_count 100000 -digits 6]
    set nv [regexp -all {\(VIOLATED\)} $v]
    if {$nv} {
        puts [join [lsearch -all -inline -regexp [split $v \n] {^(max |Pin |-+$|\S+\s.*\(VIOLATED\)$)}] \n]
        if {"limits" in $role} { set ok 0; puts "HV_STA FAIL $corner: $nv max-slew or max-cap violations" } else { puts "HV_STA note: $corner: $nv max-slew or max-cap violations (reported only)" }
    }
    # one line per corner for reports (block/corners_report.tcl)
    lassign $critical d from to
    puts [format "HV_STA_CORNER %s critical %.3f %s -> %s setup_slack %.3f min_period %.3f hold_slack %s limit_violations %d signs_off %s" \
        $corner $d $from $to $slack $minper [expr {$hs eq "" ? "-" : [format %.3f $hs]}] $nv [join $role ,]]
    report_checks -corner $corner -path_delay max -fields {slew cap input_pins} -digits 3
}
set nslew [sta::max_slew_violation_count]
set ncap  [sta::max_capacitance_violation_count]
puts "HV_STA slew/cap violations: $nslew max-slew, $ncap max-cap (Liberty limits, every corner)"
if {$nslew || $ncap} { report_check_types -max_slew -max_capacitance -violators -digits 6 }
puts "HV_STA [expr {$ok ? "OK" : "FAIL"}]"
exit [expr {!$ok}]
