# hu_hs_buf_2: hu_buf_2's plan (stage 1 one finger, stage 2 three, nfets 0.52)
# with pfet_01v8 fingers of 0.65 (the widest below the hvtp bar, T::p_top_fast).
# Stage 1 is drawn as hu_hs_inv_1; a diffusion break (0.27); stage 2 S G D G S G D.
set wn 0.52; set wp 0.65
set nf 3
set s2 1.30                                   ;# left edge of the stage-2 strip
set cols {}
for {set k 0} {$k <= $nf} {incr k} { lappend cols [expr {$s2 + 0.125 + 0.43 * $k}] }
set g2 [lmap c [lrange $cols 0 end-1] {expr {$c + 0.14}}]
set s2end [expr {[lindex $cols end] + 0.125}]
set yp $T::pcon_y_fast
set yp2 [expr {$yp - 0.34}]                   ;# second drain cut
set gtop [expr {$T::p_top_fast + 0.13}]       ;# poly.8 past the shorter pfet
hu::begin hu_hs_buf_2
hu::speed_hvtp

# ---- stage 1: A -> n1, as hu_hs_inv_1 ----
hu::fets n 0.35 1.03 $wn 0.615
hu::pfets_fast 0.35 1.03 $wp 0.615
hu::gate 0.615 "" $gtop
hu::pcon 0.435 $T::gcon_y
hu::rect poly 0.435 [expr {$T::gcon_y - 0.135}] 0.765 [expr {$T::gcon_y + 0.135}]
hu::cut ndc 0.475 $T::ncon_y
hu::to_rail 0.475 $T::ncon_y
hu::cut pdc 0.475 $yp
hu::to_rail 0.475 $yp
hu::pin A input 0.35 0.715 0.52 1.53
# inner node n1: the drain column, then right in the gap to the stage-2 gate contact
hu::cut ndc 0.905 $T::ncon_y
hu::cut pdc 0.905 $yp
hu::cut pdc 0.905 $yp2
hu::li 0.74 0.255 1.07 1.95
set pcx [expr {[lindex $g2 0] - 0.18}]
hu::pcon $pcx $T::gcon_y
hu::li 1.07 [expr {$T::gcon_y - 0.165}] [expr {$pcx + 0.085}] [expr {$T::gcon_y + 0.165}]

# ---- stage 2: n1 -> X, three fingers ----
hu::fets n $s2 $s2end $wn $g2
hu::pfets_fast $s2 $s2end $wp $g2
foreach g $g2 { hu::gate $g "" $gtop }
hu::rect poly $pcx [expr {$T::gcon_y - 0.135}] [expr {[lindex $g2 end] + $T::L}] [expr {$T::gcon_y + 0.135}]
set drains {}
set k 0
foreach c $cols {
    hu::cut ndc $c $T::ncon_y
    hu::cut pdc $c $yp
    if {$k % 2 == 0} {
        hu::to_rail $c $T::ncon_y
        hu::to_rail $c $yp
    } else {
        hu::cut pdc $c $yp2
        hu::li [expr {$c - 0.165}] 0.255 [expr {$c + 0.165}] 1.95
        lappend drains $c
    }
    incr k
}
# drain columns joined on li1 between the gate contact's li and the sources' pfet
# straps (which start lower than in hu_buf_2: 0.17 below them, li.3)
hu::li [expr {[lindex $drains 0] - 0.165}] 1.30 [expr {[lindex $drains end] + 0.165}] 1.47
set d0 [lindex $drains 0]
hu::pin X output [expr {$d0 - 0.165}] 0.255 [expr {$d0 + 0.165}] 1.95
hu::finish
