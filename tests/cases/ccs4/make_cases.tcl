#!/usr/bin/env tclsh
# Writes the broken answers of lab ccs4 from the reference build of hu_ccs4
# (build/cells/hu_ccs4/hu_ccs4.mag): tclsh tests/cases/ccs4/make_cases.tcl
# Each damage is a text edit of the block's wiring (its `use` lines stay), at
# points of cells/hu_ccs4/layout.tcl; README.md says what each must fail.
set casedir [file dirname [file normalize [info script]]]
source [file join $casedir .. .. .. lib hulvet base.tcl]
set mag [::hv::slurp [::hv::ensure_ref hu_ccs4]/hu_ccs4.mag]
proc u {um} { expr {round($um / 0.005)} }

# drop every rect of `layer` that touches the box (x1 y1 x2 y2, um)
proc drop {text layer x1 y1 x2 y2} {
    set out {}; set in 0; set n 0
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> l]} { set in [expr {$l eq $layer}] }
        if {$in && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d]
            && $a <= [u $x2] && $c >= [u $x1] && $b <= [u $y2] && $d >= [u $y1]} { incr n; continue }
        lappend out $line
    }
    if {!$n} { error "no $layer at $x1 $y1 $x2 $y2" }
    join $out \n
}
# cut a gap (y from ya to yb, um) out of the `layer` rects crossing x
proc gap {text layer x ya yb} {
    set out {}; set in 0; set n 0
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> l]} { set in [expr {$l eq $layer}] }
        if {$in && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d]
            && $a <= [u $x] && $c >= [u $x] && $b < [u $ya] && $d > [u $yb]} {
            incr n
            lappend out "rect $a $b $c [u $ya]" "rect $a [u $yb] $c $d"
            continue
        }
        lappend out $line
    }
    if {!$n} { error "no $layer across $x from $ya to $yb" }
    join $out \n
}
# add a rect to `layer` (the section exists in the reference)
proc add {text layer x1 y1 x2 y2} {
    regsub "<< $layer >>\n" $text "<< $layer >>\nrect [u $x1] [u $y1] [u $x2] [u $y2]\n" text
    return $text
}

# 1. the carry C_1 never reaches met3: the via2 over the CCS1 output (x 31.14,
#    row 1 track 0.55 -> y 4.21) removed; XOR2's C and CCS2's path float
::hv::spit $casedir/carry_via_missing.mag [drop $mag via2 31.0 4.05 31.3 4.37]
# 2. the CINB column (met3, x 29.415) cut between rows 1 and 2: the CCS muxes of
#    bits 2 and 3 lose their select
::hv::spit $casedir/cinb_cut.mag [gap $mag metal3 29.415 4.61 4.91]
# 3. a met2 scrap 0.10 um above the A0 track (met2.2 asks 0.14)
::hv::spit $casedir/met2_spacing_cut.mag [add $mag metal2 1.0 0.72 2.0 0.86]
puts "wrote carry_via_missing.mag cinb_cut.mag met2_spacing_cut.mag"
