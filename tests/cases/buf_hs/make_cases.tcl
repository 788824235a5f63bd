#!/usr/bin/env tclsh
# Writes the broken answers of lab buf_hs from the reference (cells/hu_hs_buf_2):
#   tclsh tests/cases/buf_hs/make_cases.tcl
# README.md says what each must fail.
set casedir [file dirname [file normalize [info script]]]
source [file join $casedir .. .. .. lib hulvet base.tcl]
set cell hu_hs_buf_2
set mag [::hv::slurp [::hv::ensure_ref $cell]/$cell.mag]
proc u {um} { expr {round($um / 0.005)} }
proc box {x1 y1 x2 y2} { list [u $x1] [u $y1] [u $x2] [u $y2] }
proc add {text layer rect} {
    if {[string first "<< $layer >>\n" $text] < 0} { error "no $layer in the cell" }
    string map [list "<< $layer >>\n" "<< $layer >>\nrect [join $rect]\n"] $text
}
# replace the one rect of `layer` equal to rect by the rects in `with`
proc split_rect {text layer rect with} {
    set i [string first "<< $layer >>\n" $text]
    set j [string first "rect [join $rect]\n" $text $i]
    if {$i < 0 || $j < 0} { error "no $layer rect $rect" }
    set new [join [lmap r $with {set r "rect [join $r]\n"}] ""]
    string replace $text $j [expr {$j + [string length "rect [join $rect]\n"] - 1}] $new
}

# 1. Every pfet drawn as the library's usual pfet_01v8_hvt (scpmoshvt).
if {[string first "<< scpmos >>\n" $mag] < 0} { error "no scpmos in $cell" }
::hv::spit $casedir/hvt_pfet.mag [string map [list "<< scpmos >>\n" "<< scpmoshvt >>\n"] $mag]

# 2. The inner node n1 cut between the stages: a 0.18 um gap (x 1.10 .. 1.28) in
#    its li1 run from the stage-1 drain column to the stage-2 gate contact.
set cut $mag
foreach {y1 y2 x2} {0.87 0.95 1.47  0.95 1.12 1.30  1.12 1.20 1.47} {
    set cut [split_rect $cut locali [box 0.74 $y1 $x2 $y2] [list [box 0.74 $y1 1.10 $y2] [box 1.28 $y1 $x2 $y2]]]
}
::hv::spit $casedir/inner_cut.mag $cut

# 3. A notch on the X strip 0.07 um from the n1 gate-contact pad (li.3 asks 0.17).
::hv::spit $casedir/li_spacing_cut.mag [add $mag locali [box 1.54 0.90 1.69 1.15]]
puts "wrote hvt_pfet.mag inner_cut.mag li_spacing_cut.mag"
