#!/usr/bin/env tclsh
# Writes the broken answers of lab inv_hs from the reference (cells/hu_hs_inv_1):
#   tclsh tests/cases/inv_hs/make_cases.tcl
# README.md says what each must fail.
set casedir [file dirname [file normalize [info script]]]
source [file join $casedir .. .. .. lib hulvet base.tcl]
set cell hu_hs_inv_1
set mag [::hv::slurp [::hv::ensure_ref $cell]/$cell.mag]
proc u {um} { expr {round($um / 0.005)} }
proc box {x1 y1 x2 y2} { list [u $x1] [u $y1] [u $x2] [u $y2] }
proc add {text layer rect} {
    if {[string first "<< $layer >>\n" $text] < 0} { error "no $layer in the cell" }
    string map [list "<< $layer >>\n" "<< $layer >>\nrect [join $rect]\n"] $text
}
proc remove {text layer rect} {
    set i [string first "<< $layer >>\n" $text]
    set j [string first "rect [join $rect]\n" $text $i]
    if {$i < 0 || $j < 0} { error "no $layer rect $rect" }
    string replace $text $j [expr {$j + [string length "rect [join $rect]\n"] - 1}] ""
}

# 1. The pfet drawn as the library's usual pfet_01v8_hvt (Magic's scpmoshvt):
#    the habit of every other lab. DRC-clean and it switches; LVS names the device.
if {[string first "<< scpmos >>\n" $mag] < 0} { error "no scpmos in $cell" }
::hv::spit $casedir/hvt_pfet.mag [string map [list "<< scpmos >>\n" "<< scpmoshvt >>\n"] $mag]

# 2. The only contact from Y to the nfet drain (x 0.905, y 0.38) is gone: the cut
#    becomes plain diffusion and li1. DRC clean; Y never falls.
set cut [box 0.82 0.295 0.99 0.465]
set open [remove $mag ndiffc $cut]
foreach layer {ndiff locali} { set open [add $open $layer $cut] }
::hv::spit $casedir/no_output_ndc.mag $open

# 3. The A pin widened right to 0.07 um from the Y strip (x 0.74; li.3 asks 0.17).
::hv::spit $casedir/li_spacing_cut.mag [add $mag locali [box 0.52 0.80 0.67 1.40]]
# 4. The left edge strip of hvtp widened from 0.38 to 0.60 (the MASKHINTS_HVTP
#    property): 0.015 from the pfet gate at x 0.615 (hvtp.4 asks 0.18). Magic and
#    LVS see no hint; only our hvtp rules beside the kit deck do.
set hv "0 [u 1.18] [u 0.38] [u 2.38]"
if {[string first " $hv " $mag] < 0} { error "no left hvtp strip in $cell" }
::hv::spit $casedir/hvtp_strip_wide.mag [string map [list " $hv " " 0 [u 1.18] [u 0.60] [u 2.38] "] $mag]
puts "wrote hvt_pfet.mag no_output_ndc.mag li_spacing_cut.mag hvtp_strip_wide.mag"
