# Check: OpenSTA reads each Liberty file without a warning or an error.
# Alone: tclsh lib/check/sta.tcl FILE.lib ...
if {![namespace exists ::hv]} { source [file join [file dirname [info script]] .. hulvet base.tcl] }

proc ::hv::check_sta_read {libs} {
    need sta
    set script [build_dir sta_read_[pid].tcl]
    spit $script "[join [lmap l $libs {string cat "read_liberty " $l}] \n]\nputs \"HU_CELLS \[llength \[get_lib_cells */*\]\]\"\nexit\n"
    set out [run sta -no_init -no_splash -exit $script]
    file delete $script
    set bad [regexp -all -inline -line {^.*(?:Warning|Error).*$} $out]
    if {![regexp {HU_CELLS (\d+)} $out -> n] || $n < [llength $libs]} { lappend bad "OpenSTA found [expr {[info exists n] ? $n : 0}] cells in [llength $libs] files" }
    return $bad
}

if {[info script] eq $::argv0} {
    set bad [::hv::check_sta_read [lmap f $argv {file normalize $f}]]
    puts [expr {[llength $bad] ? "FAIL [join $bad {; }]" : "PASS"}]
    exit [expr {[llength $bad] > 0}]
}
