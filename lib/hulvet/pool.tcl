# Run commands in parallel, one per core (HULVET_JOBS to change it).
# pool CMDS ON_DONE: each CMD is a list for `open |`; ON_DONE is called with
# the command and everything it printed, as each one ends (in end order).

proc ::hv::nproc {} {
    if {[info exists ::env(HULVET_JOBS)]} { return $::env(HULVET_JOBS) }
    # nproc obeys OMP_NUM_THREADS, which the benches set to 1 for ngspice
    if {[catch {exec env -u OMP_NUM_THREADS nproc} n]} { return 2 }
    return $n
}

proc ::hv::pool {cmds on_done} {
    variable pool_queue $cmds
    variable pool_running 0
    variable pool_done $on_done
    variable pool_out [dict create]
    variable pool_t0 [dict create]
    pool_launch
    if {$pool_running} { vwait ::hv::pool_finished }
}

proc ::hv::pool_launch {} {
    variable pool_queue; variable pool_running
    while {$pool_running < [nproc] && [llength $pool_queue]} {
        set pool_queue [lassign $pool_queue cmd]
        set ch [open |[concat $cmd [list </dev/null 2>@1]] r]
        fconfigure $ch -blocking 0
        dict set ::hv::pool_out $ch ""
        dict set ::hv::pool_t0 $ch [clock milliseconds]
        fileevent $ch readable [list ::hv::pool_collect $ch $cmd]
        incr pool_running
    }
    if {$pool_running == 0} { set ::hv::pool_finished 1 }
}

proc ::hv::pool_collect {ch cmd} {
    variable pool_out; variable pool_running; variable pool_done
    dict append pool_out $ch [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    # closing reaps the job: its CPU time (tools included) joins ours then
    set cpu0 [cpu_s]
    set clean [expr {![catch {close $ch}]}]
    # the job's own wall and CPU time, for callers that report them
    variable pool_last_cpu [expr {[cpu_s] - $cpu0}]
    variable pool_last_s [expr {([clock milliseconds] - [dict get $::hv::pool_t0 $ch]) / 1000.0}]
    {*}$pool_done $cmd [dict get $pool_out $ch] $clean
    incr pool_running -1
    pool_launch
}

# Time per step. cpu_s: CPU seconds (user + sys) of this process and of every
# tool it has run and waited for (Linux /proc; 0 elsewhere).
proc ::hv::cpu_s {} {
    if {[catch {set f [open /proc/[pid]/stat]; set s [read $f]; close $f}]} { return 0.0 }
    # fields after the command name: utime stime cutime cstime are 14-17 (clock ticks)
    set rest [lrange [string range $s [expr {[string last ) $s] + 2}] end] 11 14]
    expr {[tcl::mathop::+ {*}$rest] / 100.0}
}
proc ::hv::timing_start {} {
    variable timings {}
    variable timing_last [list [clock milliseconds] [cpu_s]]
    variable timing_t0 $timing_last
}
# the time since the previous mark goes to `name`
proc ::hv::timing_mark {name} {
    variable timings; variable timing_last
    if {![info exists timing_last]} return
    set now [list [clock milliseconds] [cpu_s]]
    lappend timings [list $name [expr {([lindex $now 0] - [lindex $timing_last 0]) / 1000.0}] \
        [expr {[lindex $now 1] - [lindex $timing_last 1]}]]
    set timing_last $now
}
proc ::hv::timing_table {} {
    variable timings; variable timing_t0
    if {![info exists timing_t0]} return
    set t "time per step          wall s   CPU s (user+sys, tools included)\n"
    foreach r $timings { append t [format "  %-28s %7.1f %7.1f\n" {*}$r] }
    set w [expr {([clock milliseconds] - [lindex $timing_t0 0]) / 1000.0}]
    append t [format "  %-28s %7.1f %7.1f" total $w [expr {[cpu_s] - [lindex $timing_t0 1]}]]
}
