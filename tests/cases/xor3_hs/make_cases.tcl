#!/usr/bin/env tclsh
# Writes the broken answers of lab xor3_hs from the reference (cells/hu_hs_xor3_tg_1):
#   tclsh tests/cases/xor3_hs/make_cases.tcl
# README.md says what each must fail.
set casedir [file dirname [file normalize [info script]]]
source [file join $casedir .. .. .. lib hulvet base.tcl]
set cell hu_hs_xor3_tg_1
set mag [::hv::slurp [::hv::ensure_ref $cell]/$cell.mag]
proc u {um} { expr {round($um / 0.005)} }
proc box {x1 y1 x2 y2} { list [u $x1] [u $y1] [u $x2] [u $y2] }
proc add {text layer rect} {
    if {[string first "<< $layer >>\n" $text] < 0} { error "no $layer in the cell" }
    string map [list "<< $layer >>\n" "<< $layer >>\nrect [join $rect]\n"] $text
}
# remove every rect of `layer` inside the box (Magic may store one cut as two tiles)
proc remove_inside {text layer box} {
    lassign $box bx1 by1 bx2 by2
    set i [string first "<< $layer >>\n" $text]
    if {$i < 0} { error "no $layer in the cell" }
    set n 0
    foreach line [regexp -all -inline -line {^rect -?\d+ -?\d+ -?\d+ -?\d+$} [string range $text $i end]] {
        lassign [lrange $line 1 end] x1 y1 x2 y2
        if {$x1 >= $bx1 && $y1 >= $by1 && $x2 <= $bx2 && $y2 <= $by2} {
            set j [string first "$line\n" $text $i]
            set text [string replace $text $j [expr {$j + [string length "$line\n"] - 1}] ""]
            incr n
        }
        if {[string match "<< *" $line]} break
    }
    if {!$n} { error "no $layer inside $box" }
    return $text
}

# 1. Every pfet drawn as the library's usual pfet_01v8_hvt (scpmoshvt).
if {[string first "<< scpmos >>\n" $mag] < 0} { error "no scpmos in $cell" }
::hv::spit $casedir/hvt_pfet.mag [string map [list "<< scpmos >>\n" "<< scpmoshvt >>\n"] $mag]

# 2. The mcon of the only via from P's metal1 track to the stage-2 data strap
#    (x 5.64, y 1.775) is gone, its li1 and metal1 left in place: P is cut in two.
set via [box 5.555 1.69 5.725 1.86]
set cut [remove_inside $mag viali $via]
foreach layer {locali metal1} { set cut [add $cut $layer $via] }
::hv::spit $casedir/p_via_cut.mag $cut

# 3. The X strap widened to 0.07 um from the stage-2 select contact strip (li.3 asks 0.17).
::hv::spit $casedir/li_spacing_cut.mag [add $mag locali [box 7.245 0.90 7.345 1.15]]
puts "wrote hvt_pfet.mag p_via_cut.mag li_spacing_cut.mag"
