#!/usr/bin/env tclsh
# make test. Jobs run in parallel (one per core, HULVET_JOBS to change it):
#   phase 1  every lab's reference rebuilt from source (make ref LAB=...)
#   phase 2  per lab: start/--force, skeleton, reference at full marks, each broken
#            case failing for its reason; plus the checks that must be able to fail.
# Each job prints "ok   name" or "FAIL name: why"; the run ends "N passed, N failed".
set script [file normalize [info script]]
set root [file dirname [file dirname $script]]
source [file join $root lib hulvet base.tcl]
source [file join $root lib hulvet grade.tcl]
source [file join $root lib check tapdc.tcl]
source [file join $root tests jobs.tcl]

# Run test jobs through the pool; returns {passed failed}.
proc pool {jobs} {
    set ::p 0; set ::f 0
    ::hv::pool [lmap j $jobs {list tclsh $::script --job $j}] verdicts
    list $::p $::f
}
proc verdicts {cmd text clean} {
    set lines [regexp -all -inline -line {^(?:ok  |FAIL) .*$} $text]
    foreach l $lines { if {[string match ok* $l]} { incr ::p } else { incr ::f } }
    if {![llength $lines] || (!$clean && ![regexp -line {^FAIL} $text])} {
        incr ::f; append text "\nFAIL [lindex $cmd end]: the job ended without a verdict"
    }
    puts [string trimright $text]
    puts [format "     (%s: %.0f s)" [lindex $cmd end] $::hv::pool_last_s]; flush stdout
}

if {[lindex $argv 0] eq "--job"} {
    exit [run_job [lindex $argv 1]]
}

set t0 [clock seconds]
set ::env(HULVET_WORK) [file join $root build test-work]
file delete -force $::env(HULVET_WORK)
puts "phase 1: references ([::hv::nproc] at once)"
# every cell is built here, so the parallel jobs of phase 2 only read the builds
set lab_cells [concat {*}[lmap l [::hv::lab_names] {dict get [::hv::lab $l] cells}]]
set others [lmap c [::hv::cell_names] {expr {$c in $lab_cells ? [continue] : "build:$c"}}]
lassign [pool [concat [lmap l [::hv::lab_names] {string cat ref: $l}] $others]] p1 f1
set t1 [clock seconds]
puts "phase 1 took [expr {$t1 - $t0}] s"
lassign [pool [phase2_jobs]] p2 f2
puts "phase 2 took [expr {[clock seconds] - $t1}] s; total [expr {[clock seconds] - $t0}] s"
set passed [expr {$p1 + $p2}]; set failed [expr {$f1 + $f2}]
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
