#!/usr/bin/env tclsh
# make corners: Liberty of every cell at the extra corners of tech/corners.tcl,
# under build/corners/CORNER/ (not committed), and one merged library per corner
# that OpenSTA must read cleanly.
#   tclsh lib/hulvet/corners.tcl CELL [CORNER ...]   characterize one cell
#   tclsh lib/hulvet/corners.tcl --merge              merge and read each corner
source [file join [file dirname [file normalize [info script]]] views.tcl]
source [file join $::hv::root lib check sta.tcl]

proc ::hv::corner_dir {corner} { build_dir corners $corner }

proc ::hv::char_extra {cell corners} {
    set in [char_inputs $cell]
    if {![llength $in]} { return }
    lassign $in rd vfile maxcap
    foreach corner $corners {
        lassign [characterize $rd $cell $vfile $corner $maxcap] file wall
        file mkdir [corner_dir $corner]
        file copy -force $file [corner_dir $corner]/[file tail $file]
        puts [format "%-16s %-14s %5.1f s in ngspice" $cell $corner $wall]
    }
}

# One library group per corner from the per-cell files (their headers agree).
proc ::hv::merge_corner {corner} {
    set head ""; set body ""
    foreach f [lsort [glob -nocomplain [corner_dir $corner]/hu_*__$corner.lib]] {
        set d [slurp $f]
        set i [string first "\n    cell (" $d]; set j [string last "\n\}" $d]
        set h [string range $d 0 $i]
        regsub {^library \("[^"]*"\)} $h "library (\"hulvet__$corner\")" h
        if {$head eq ""} { set head $h } elseif {$h ne $head} { fail "[file tail $f]: its header differs from the other cells' at $corner" }
        append body [string range $d [expr {$i + 1}] $j]
    }
    if {$head eq ""} { fail "no Liberty at $corner yet: make corners" }
    set out [build_dir corners hulvet__$corner.lib]
    spit $out "$head$body\}\n"
    return $out
}

if {[info script] eq $::argv0} {
    if {[lindex $argv 0] eq "--merge"} {
        set bad 0
        foreach corner [dict keys $::T::extra_corners] {
            if {[catch {::hv::merge_corner $corner} f]} { puts "FAIL $f"; set bad 1; continue }
            set why [::hv::check_sta_read [list $f]]
            puts "[expr {[llength $why] ? "FAIL" : "ok  "}] $f [join $why {; }]"
            if {[llength $why]} { set bad 1 }
        }
        exit $bad
    }
    set cell [lindex $argv 0]
    set corners [lrange $argv 1 end]
    if {![llength $corners]} { set corners [dict keys $::T::extra_corners] }
    if {[catch {::hv::char_extra $cell $corners} e]} { puts stderr "corners $cell: $e"; exit 1 }
}
