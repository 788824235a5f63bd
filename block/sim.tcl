#!/usr/bin/env tclsh
# Icarus gate-level simulation of the routed block: build/block/DESIGN_routed.v (written by
# OpenROAD after detailed routing, without tap and fill) with our cells' Verilog models
# cells/*/CELL.v (specify delays on: -gspecify) and the testbench block/DESIGN_tb.v,
# which compares every output with its own expectation (see ccs8_tb.v).
#   tclsh block/sim.tcl [DESIGN]      (default ccs8; after make -f block/Makefile pnr)
# Two runs: as is, which must print HV_SIM PASS, and with +wrong (one expectation off by
# one), which must print HV_SIM FAIL: the bench is shown able to fail on every run.
set root [file normalize [file join [file dirname [info script]] ..]]
set design [expr {$argc ? [lindex $argv 0] : "ccs8"}]
set b $root/build/block
proc fail {msg} { puts "HV_SIM FAIL $msg"; exit 1 }
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} { fail "$tool (Icarus Verilog) is not on PATH" }
}
set net $b/${design}_routed.v
set tb  $root/block/${design}_tb.v
if {![file exists $net]} { fail "no build/block/${design}_routed.v: run make -f block/Makefile pnr DESIGN=$design" }
if {![file exists $tb]}  { fail "no testbench block/${design}_tb.v" }
# the cells' models: every placeable cell's (row cells, the decaps included; not the slice)
source $root/lib/hulvet/base.tcl
set models [lmap c [::hv::placeable_cells] { file join $root cells $c $c.v }]
set t0 [clock milliseconds]
if {[catch {exec iverilog -gspecify -o $b/${design}_sim.vvp -s ${design}_tb $tb $net {*}$models 2>@1} e]} {
    fail "iverilog:\n$e"
}
set ok 1
set log {}
foreach {args want} {{} PASS {+wrong} FAIL} {
    catch {exec vvp -n $b/${design}_sim.vvp {*}$args 2>@1} out
    set got [expr {[regexp -line {^HV_SIM (PASS|FAIL)} $out -> r] ? $r : "no verdict"}]
    if {$args eq ""} {
        lappend log {*}[lmap l [split $out \n] {expr {[string match HV_SIM* $l] ? $l : [continue]}}]
        puts [join [lmap l [split $out \n] {expr {[string match HV_SIM* $l] ? $l : [continue]}}] \n]
    } else {
        set mm [lindex [regexp -line -inline {^HV_SIM mismatch.*$} $out] 0]
        lappend log "HV_SIM self-test +wrong (one expectation off by one): $got (must be FAIL): $mm"
        puts [lindex $log end]
    }
    if {$got ne $want} {
        set ok 0
        puts "HV_SIM FAIL run [expr {$args eq "" ? "as is" : $args}] gave $got, want $want:\n$out"
    }
}
lappend log "HV_SIM [expr {$ok ? "OK" : "FAIL"}] ([expr {([clock milliseconds] - $t0) / 1000.0}] s)"
puts [lindex $log end]
set h [open $b/$design.sim.log w]; puts $h [join $log \n]; close $h
exit [expr {!$ok}]
