#!/usr/bin/env tclsh
# Writes the broken answers of lab tspc_dffr from the reference (cells/hu_dfrtp_tspc_1):
#   tclsh tests/cases/tspc_dffr/make_cases.tcl
# README.md says what each must fail.
set casedir [file dirname [file normalize [info script]]]
source [file join $casedir .. .. .. lib hulvet base.tcl]
set cell hu_dfrtp_tspc_1
set mag [::hv::slurp [::hv::ensure_ref $cell]/$cell.mag]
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
# add rects (um) to a layer section
proc add {text layer args} {
    set r ""
    foreach {x1 y1 x2 y2} $args { append r "rect [u $x1] [u $y1] [u $x2] [u $y2]\n" }
    string map [list "<< $layer >>\n" "<< $layer >>\n$r"] $text
}

# 1. X's pull-up drain (P1 and PR1, the pfet contact at x 2.84, y 2.0) is no
#    longer contacted: the cut becomes plain diffusion and li1, as if never drawn.
#    That drain floats, X never rises, Y is never discharged. DRC clean.
set floating [drop $mag pdiffc 2.80 1.95 2.88 2.05]
foreach layer {pdiff locali} { set floating [add $floating $layer 2.755 1.915 2.925 2.085] }
::hv::spit $casedir/x_pullup_floating.mag $floating

# 2. RESET_B and D swapped: the two input labels trade places.
set n [regsub -all -line {^(rlabel locali .* )D$} $mag {\1@SWAP@} sw]
set m [regsub -all -line {^(rlabel locali .* )RESET_B$} $sw {\1D} sw]
if {!$n || !$m} { error "no D and RESET_B labels" }
::hv::spit $casedir/reset_d_swapped.mag [string map {@SWAP@ RESET_B} $sw]

# 3. RESET_B disconnected from QB's reset pull-up: the poly bar from the RESET_B
#    column to PR2's gate (y 1.50 .. 1.65) is cut over x 1.80 .. 2.20; PR2's gate
#    floats. DRC clean. Only a clear while CLK is low needs PR2.
set cut [drop $mag poly 1.80 1.55 2.20 1.60]
::hv::spit $casedir/reset_pr2_cut.mag [add $cut poly 1.395 1.50 1.80 1.65 2.20 1.50 2.675 1.65]

# 4. An extra row of fingers on the clock: the reference drawn 15 sites wide with
#    three more nfet and pfet fingers on CLK (sources and drains on the rails).
#    It works, but the clock's extra gate charge costs energy every cycle.
set dir [::hv::build_dir cases tspc_dffr]
file delete -force $dir; file mkdir $dir
::hv::magic [file join $casedir extra_fingers.tcl] $dir [list ROOT $::hv::root]
if {![file exists $dir/case_extra.mag]} { error "extra_fingers.tcl wrote nothing" }
file copy -force $dir/case_extra.mag $casedir/extra_fingers.mag
puts "wrote x_pullup_floating.mag reset_d_swapped.mag reset_pr2_cut.mag extra_fingers.mag"
