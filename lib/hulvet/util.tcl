# Small helpers every hulvet check shares: paths, tool lookup, running the tools.
namespace eval ::hv {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable pdk  ""
}
source [file join $::hv::root tech template.tcl]
source [file join $::hv::root tech corners.tcl]

# A failure the student can act on: one line, no traceback.
proc ::hv::fail {msg} { return -code error -errorcode HULVET $msg }

proc ::hv::pdk {} {
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)/sky130A]} {
        fail "the sky130A kit is not found: set PDK_ROOT to the folder that holds sky130A"
    }
    return $::env(PDK_ROOT)/sky130A
}

proc ::hv::need {tool} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed or not on PATH: install it (see README, 'make setup')"
    }
}

proc ::hv::slurp {path} { set f [open $path]; set t [read $f]; close $f; return $t }
proc ::hv::spit {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]; puts -nonewline $f $text; close $f
}

# Run a tool, return its combined output; a non-zero exit is kept in ::hv::rc.
# With ::hv::heartbeat set (hulvet check), a tool that runs long says so every
# 10 s, so that a student never watches a silent screen.
proc ::hv::run {args} {
    variable rc 0
    variable heartbeat
    if {[info exists heartbeat] && $heartbeat} { return [run_beating {*}$args] }
    if {[catch {exec {*}$args </dev/null 2>@1} out opts]} {
        set rc [lindex [dict get $opts -errorcode] end]
        if {![string is integer -strict $rc]} { set rc 1 }
    }
    return $out
}
proc ::hv::run_beating {args} {
    variable rc 0
    variable run_out ""
    variable run_done 0
    set t0 [clock seconds]
    set chan [open |[concat $args [list </dev/null 2>@1]] r]
    fconfigure $chan -blocking 0 -translation auto
    fileevent $chan readable [list apply {{chan} {
        append ::hv::run_out [read $chan]
        if {[eof $chan]} { set ::hv::run_done 1 }
    }} $chan]
    while {!$run_done} {
        set tick [after 10000 {set ::hv::run_done 2}]
        vwait ::hv::run_done
        after cancel $tick
        if {$run_done == 2} {
            set run_done 0
            puts [format "     ... %s still running (%d s)" [file tail [lindex $args 0]] [expr {[clock seconds] - $t0}]]
            flush stdout
        }
    }
    fconfigure $chan -blocking 1
    if {[catch {close $chan} msg opts]} {
        set code [dict get $opts -errorcode]
        set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code end] : 0}]
        if {![string is integer -strict $rc]} { set rc 1 }
    }
    return [string trimright $run_out \n]
}

# Magic in batch: script runs with HU_* variables from the dict `vars`.
proc ::hv::magic {script dir vars} {
    need magic
    foreach {k v} $vars { set ::env(HU_$k) $v }
    set here [pwd]; cd $dir
    set out [run magic -dnull -noconsole -rcfile [pdk]/libs.tech/magic/sky130A.magicrc $script]
    cd $here
    return $out
}

proc ::hv::cells_dir {} { return [file join $::hv::root cells] }
proc ::hv::build_dir {args} { return [file join $::hv::root build {*}$args] }

proc ::hv::getdef {d k {def 0.0}} { expr {[dict exists $d $k] ? [dict get $d $k] : $def} }
