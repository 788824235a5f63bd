#!/usr/bin/env tclsh
# make test. Jobs run in parallel (one per core, HULVET_JOBS to change it):
#   phase 0  every row cell built from source
#   phase 1  every lab's reference made (make ref LAB=...)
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
set ::job_times {}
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
    puts [format "     (%s: %.0f s, CPU %.0f s)" [lindex $cmd end] $::hv::pool_last_s $::hv::pool_last_cpu]; flush stdout
    lappend ::job_times [list [lindex $cmd end] $::hv::pool_last_s $::hv::pool_last_cpu]
}

# Time per step of make test: each kind of job (the name before the first
# colon) with its count, summed wall and CPU time, and its longest job.
proc time_table {phases} {
    set kinds [dict create]
    foreach r $::job_times {
        lassign $r job wall cpu
        set k [lindex [split $job :] 0]
        lassign [expr {[dict exists $kinds $k] ? [dict get $kinds $k] : {0 0 0 {} 0}}] n w c long lw
        if {$wall > $lw} { set long $job; set lw $wall }
        dict set kinds $k [list [incr n] [expr {$w + $wall}] [expr {$c + $cpu}] $long $lw]
    }
    set t "time per step                 jobs   wall s    CPU s   longest job\n"
    foreach {k v} [lsort -stride 2 -index {1 2} -real -decreasing $kinds] {
        lassign $v n w c long lw
        append t [format "  %-26s %5d %8.0f %8.0f   %s (%.0f s)\n" $k $n $w $c $long $lw]
    }
    foreach {name s} $phases { append t [format "  %-26s %5s %8.0f   (elapsed, %d at once)\n" $name "" $s [::hv::nproc]] }
    string trimright $t
}

if {[lindex $argv 0] eq "--job"} {
    exit [run_job [lindex $argv 1]]
}

set t0 [clock seconds]
set ::env(HULVET_WORK) [file join $root build test-work]
file delete -force $::env(HULVET_WORK)
# every row cell is built first (phase 0), so that a block's reference and
# its cells' own references never build the same cell at once; builds are
# keyed on their inputs, so phase 1 and 2 only read them
puts "phase 0: every row cell built from source ([::hv::nproc] at once)"
lassign [pool [lmap c [::hv::cell_names] {string cat build: $c}]] p0 f0
set t00 [clock seconds]
puts "phase 0 took [expr {$t00 - $t0}] s"
# the longest first (a lab's cost grows with its schematic), so that the
# short ones fill the cores around them
proc ref_weight {lab} {
    set cell [dict get [::hv::lab $lab] cell]
    set s [file join $::root cells $cell $cell.spice]
    expr {[file exists $s] ? [file size $s] : 0}
}
puts "phase 1: references"
set refs [lsort -command {apply {{a b} { expr {[ref_weight $b] - [ref_weight $a]} }}} [::hv::lab_names]]
lassign [pool [lmap l $refs {string cat ref: $l}]] p1 f1
set t1 [clock seconds]
puts "phase 1 took [expr {$t1 - $t00}] s"
# phase 2 likewise: the labs' flows and broken cases (each a hulvet check or
# more) before the short views and damage jobs, the largest cells first: the
# block lab's checks take minutes and must not start last on an idle machine
proc job_weight {job} {
    lassign [split $job :] kind lab
    if {$kind ni {flow case handout} || $lab eq ""} { return -1 }
    set l [::hv::lab $lab]
    expr {[dict exists $l block] ? 1e9 : [ref_weight $lab]}
}
set jobs [phase2_jobs]
set fixed [lrange $jobs 0 [lsearch $jobs library]]
# (lsort is stable: equal weights keep jobs.tcl's order)
set labjobs [lmap p [lsort -real -decreasing -index 0 [lmap j [lrange $jobs [llength $fixed] end] {list [job_weight $j] $j}]] {lindex $p 1}]
lassign [pool [concat $fixed $labjobs]] p2 f2
set t2 [clock seconds]
puts "phase 2 took [expr {$t2 - $t1}] s; total [expr {$t2 - $t0}] s"
puts [time_table [list "phase 0" [expr {$t00 - $t0}] "phase 1" [expr {$t1 - $t00}] "phase 2" [expr {$t2 - $t1}] total [expr {$t2 - $t0}]]]
set passed [expr {$p0 + $p1 + $p2}]; set failed [expr {$f0 + $f1 + $f2}]
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
