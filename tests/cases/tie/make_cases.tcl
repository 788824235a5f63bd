#!/usr/bin/env tclsh
# Writes the broken answer of lab tie from the reference (cells/hu_tie_1):
#   tclsh tests/cases/tie/make_cases.tcl
# README.md says what it must fail.
set casedir [file dirname [file normalize [info script]]]
source [file join $casedir .. .. .. lib hulvet base.tcl]
set cell hu_tie_1
set mag [::hv::slurp [::hv::ensure_ref $cell]/$cell.mag]
proc u {um} { expr {round($um / 0.005)} }

# The pfet drain's only contact to HI (x 0.69, y 2.0) is gone: the cut becomes plain
# diffusion and li1, as if never drawn. DRC clean; HI floats.
set cut [lmap v {0.605 1.915 0.775 2.085} {u $v}]
set i [string first "<< pdiffc >>\n" $mag]
set j [string first "rect [join $cut]\n" $mag $i]
if {$i < 0 || $j < 0} { error "no pfet drain contact at $cut" }
set open [string replace $mag $j [expr {$j + [string length "rect [join $cut]\n"] - 1}] ""]
foreach layer {pdiff locali} {
    set open [string map [list "<< $layer >>\n" "<< $layer >>\nrect [join $cut]\n"] $open]
}
::hv::spit $casedir/no_hi_contact.mag $open
puts "wrote no_hi_contact.mag"
