#!/usr/bin/env tclsh
# Writes the broken answers of lab nand2 from the reference (cells/hu_nand2_1):
#   tclsh tests/cases/nand2/make_cases.tcl
# README.md says what each must fail.
set casedir [file dirname [file normalize [info script]]]
source [file join $casedir .. .. .. lib hulvet base.tcl]
set cell hu_nand2_1
set mag [::hv::slurp [::hv::ensure_ref $cell]/$cell.mag]
proc u {um} { expr {round($um / 0.005)} }
proc box {x1 y1 x2 y2} { list [u $x1] [u $y1] [u $x2] [u $y2] }
proc add {text layer rect} {
    if {[string first "<< $layer >>\n" $text] < 0} { error "no $layer in the cell" }
    string map [list "<< $layer >>\n" "<< $layer >>\nrect [join $rect]\n"] $text
}
# remove the one rect of `layer` equal to rect
proc remove {text layer rect} {
    set i [string first "<< $layer >>\n" $text]
    set j [string first "rect [join $rect]\n" $text $i]
    if {$i < 0 || $j < 0} { error "no $layer rect $rect" }
    string replace $text $j [expr {$j + [string length "rect [join $rect]\n"] - 1}] ""
}

# 1. A and B swapped: the two input labels trade names. The function is the same,
#    the stack is not (A now drives the nfet at ground): LVS only.
set n [regsub -all -line {^(rlabel locali .* )A$} $mag {\1@SWAP@} sw]
set m [regsub -all -line {^(rlabel locali .* )B$} $sw {\1A} sw]
if {!$n || !$m} { error "no A and B labels" }
::hv::spit $casedir/inputs_swapped.mag [string map {@SWAP@ B} $sw]

# 2. The only contact from Y to the A nfet's drain (x 1.12, y 0.38) is gone: the
#    cut becomes plain diffusion and li1, as if never drawn. DRC clean; Y never falls.
set cut [box 1.035 0.295 1.205 0.465]
set open [remove $mag ndiffc $cut]
foreach layer {ndiff locali} { set open [add $open $layer $cut] }
::hv::spit $casedir/no_output_ndc.mag $open

# 3. The A pin widened left to 0.07 um from the Y strip (x 0.805; li.3 asks 0.17).
::hv::spit $casedir/li_spacing_cut.mag [add $mag locali [box 0.875 0.80 0.975 1.245]]
puts "wrote inputs_swapped.mag no_output_ndc.mag li_spacing_cut.mag"
