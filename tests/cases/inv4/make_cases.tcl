#!/usr/bin/env tclsh
# Writes the broken answers of lab inv4 from the reference layout source
# (cells/hu_inv_4/layout.tcl), each damage drawn by Magic before the save:
#   tclsh tests/cases/inv4/make_cases.tcl
# README.md says what each must fail.
set casedir [file dirname [file normalize [info script]]]
source [file join $casedir .. .. .. lib hulvet base.tcl]
set cell hu_inv_4
set cases {
    floating_finger {
        # the gate bar stops at the third finger's right edge (x 1.44): the
        # fourth gate (x 1.72) is left a bare column, 0.28 from the bar (poly.2)
        box values 1.44 0.87 1.72 1.20
        erase poly
    }
    li_spacing_cut {
        # the first drain column's pin widened left to 0.07 from A's (A ends at x 0.435)
        hu::li 0.505 0.715 0.635 1.665
    }
}
foreach {name damage} $cases {
    set dir [::hv::build_dir cases inv4 $name]
    file delete -force $dir; file mkdir $dir
    set log [::hv::magic [file join $casedir .. damaged_layout.tcl] $dir [list ROOT $::hv::root CELL $cell DAMAGE $damage]]
    if {[regexp {HU_ERROR ([^\n]*)} $log -> msg] || ![file exists $dir/$cell.mag]} { error "$name: [expr {[info exists msg] ? $msg : $log}]" }
    file copy -force $dir/$cell.mag [file join $casedir $name.mag]
    puts "wrote $name.mag"
}
