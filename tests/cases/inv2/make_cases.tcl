#!/usr/bin/env tclsh
# Writes the broken answers of lab inv2 from the reference layout source
# (cells/hu_inv_2/layout.tcl), each damage drawn by Magic before the save:
#   tclsh tests/cases/inv2/make_cases.tcl
# README.md says what each must fail.
set casedir [file dirname [file normalize [info script]]]
source [file join $casedir .. .. .. lib hulvet base.tcl]
set cell hu_inv_2
set cases {
    no_drain_ndc {
        # the drain column's only nfet contact (x 0.69, y 0.38) becomes plain
        # diffusion under plain li1
        box values 0.605 0.295 0.775 0.465
        erase ndc
        hu::rect ndiff 0.605 0.295 0.775 0.465
        hu::li 0.605 0.295 0.775 0.465
    }
    li_spacing_cut {
        # Y's pin widened left to 0.07 from A's (A ends at x 0.415)
        hu::li 0.485 0.715 0.605 1.665
    }
}
foreach {name damage} $cases {
    set dir [::hv::build_dir cases inv2 $name]
    file delete -force $dir; file mkdir $dir
    set log [::hv::magic [file join $casedir .. damaged_layout.tcl] $dir [list ROOT $::hv::root CELL $cell DAMAGE $damage]]
    if {[regexp {HU_ERROR ([^\n]*)} $log -> msg] || ![file exists $dir/$cell.mag]} { error "$name: [expr {[info exists msg] ? $msg : $log}]" }
    file copy -force $dir/$cell.mag [file join $casedir $name.mag]
    puts "wrote $name.mag"
}
