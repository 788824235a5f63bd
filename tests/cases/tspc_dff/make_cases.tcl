#!/usr/bin/env tclsh
# Writes the broken answers of lab tspc_dff from the reference (cells/hu_dfxtp_tspc_1):
#   tclsh tests/cases/tspc_dff/make_cases.tcl
# README.md says what each must fail.
set casedir [file dirname [file normalize [info script]]]
source [file join $casedir .. .. .. lib hulvet base.tcl]
set cell hu_dfxtp_tspc_1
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

# 1. The precharge pfet's drain contact to the Y strap is gone (x 2.09, y 2.0):
#    its drain diffusion floats, Y is never precharged. DRC clean.
#    (the cut becomes plain diffusion and li1, as if never drawn)
set cut [list [u 2.005] [u 1.915] [u 2.175] [u 2.085]]
set floating [drop $mag pdiffc 2.05 1.95 2.13 2.05]
foreach layer {pdiff locali} {
    set floating [string map [list "<< $layer >>\n" "<< $layer >>\nrect [join $cut]\n"] $floating]
}
::hv::spit $casedir/y_precharge_floating.mag $floating

# 2. D and CLK swapped: the two input labels trade places.
set n [regsub -all -line {^(rlabel locali .* )D$} $mag {\1@SWAP@} sw]
set m [regsub -all -line {^(rlabel locali .* )CLK$} $sw {\1D} sw]
if {!$n || !$m} { error "no D and CLK labels" }
::hv::spit $casedir/d_clk_swapped.mag [string map {@SWAP@ CLK} $sw]

# 3. An extra row of fingers on the clock: the reference drawn 15 sites wide with
#    three more nfet and pfet fingers on CLK (sources and drains on the rails).
#    It works, but the clock's extra gate charge costs energy every cycle.
set dir [::hv::build_dir cases tspc_dff]
file delete -force $dir; file mkdir $dir
::hv::magic [file join $casedir extra_fingers.tcl] $dir [list ROOT $::hv::root]
if {![file exists $dir/case_extra.mag]} { error "extra_fingers.tcl wrote nothing" }
file copy -force $dir/case_extra.mag $casedir/extra_fingers.mag
puts "wrote y_precharge_floating.mag d_clk_swapped.mag extra_fingers.mag"
