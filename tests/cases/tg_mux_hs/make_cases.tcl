#!/usr/bin/env tclsh
# Writes the broken answers of labs tg_mux_hs and tg_mux2_hs (the two speed TG muxes
# share one generator, hu::speed_tg_mux, so they share this script) from the references:
#   tclsh tests/cases/tg_mux_hs/make_cases.tcl
# Each lab's README.md says what each must fail.
set casedir [file dirname [file normalize [info script]]]
source [file join $casedir .. .. .. lib hulvet base.tcl]
proc u {um} { expr {round($um / 0.005)} }
proc box {x1 y1 x2 y2} { list [u $x1] [u $y1] [u $x2] [u $y2] }
proc add {text layer rect} {
    if {[string first "<< $layer >>\n" $text] < 0} { error "no $layer in the cell" }
    string map [list "<< $layer >>\n" "<< $layer >>\nrect [join $rect]\n"] $text
}
proc split_rect {text layer rect with} {
    set i [string first "<< $layer >>\n" $text]
    set j [string first "rect [join $rect]\n" $text $i]
    if {$i < 0 || $j < 0} { error "no $layer rect $rect" }
    set new [join [lmap r $with {set r "rect [join $r]\n"}] ""]
    string replace $text $j [expr {$j + [string length "rect [join $rect]\n"] - 1}] $new
}
proc swap_labels {text a b} {
    set n [regsub -all -line "^(rlabel locali .* )$a\$" $text {\1@SWAP@} text]
    set m [regsub -all -line "^(rlabel locali .* )$b\$" $text "\\1$a" text]
    if {!$n || !$m} { error "no $a and $b labels" }
    string map [list @SWAP@ $b] $text
}
proc hvt {text} {
    if {[string first "<< scpmos >>\n" $text] < 0} { error "no scpmos" }
    string map [list "<< scpmos >>\n" "<< scpmoshvt >>\n"] $text
}

foreach {lab cell a0_right x_left} {tg_mux_hs hu_hs_mux2_tg_1 1.565 2.075  tg_mux2_hs hu_hs_mux2_tg_2 2.245 2.505} {
    set dir [file join $casedir .. $lab]
    set mag [::hv::slurp [::hv::ensure_ref $cell]/$cell.mag]
    # 1. A0 and A1 labels exchanged, the layout untouched
    ::hv::spit $dir/data_swapped.mag [swap_labels $mag A0 A1]
    # 2. every pfet drawn as the library's usual pfet_01v8_hvt (scpmoshvt)
    ::hv::spit $dir/hvt_pfet.mag [hvt $mag]
    # 3. a notch on the A0 strip 0.07 um from the X strip (li.3 asks 0.17)
    ::hv::spit $dir/li_spacing_cut.mag [add $mag locali [box $a0_right 1.00 [expr {$x_left - 0.07}] 1.30]]
}
# 4. (tg_mux_hs) the SB met1 track cut 0.14 um wide at x 2.40, before it turns down
#    to the b-pair's contact: TG1's pfet gates float
set mag [::hv::slurp [::hv::ensure_ref hu_hs_mux2_tg_1]/hu_hs_mux2_tg_1.mag]
::hv::spit $casedir/sb_cut.mag [split_rect $mag metal1 [box 0.99 1.74 3.35 1.88] [list [box 0.99 1.74 2.40 1.88] [box 2.54 1.74 3.35 1.88]]]
puts "wrote tg_mux_hs/{data_swapped,hvt_pfet,li_spacing_cut,sb_cut}.mag tg_mux2_hs/{data_swapped,hvt_pfet,li_spacing_cut}.mag"
