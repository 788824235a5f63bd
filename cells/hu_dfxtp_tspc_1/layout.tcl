# hu_dfxtp_tspc_1: TSPC D flip-flop (11 devices, every finger 0.42 um), 10 sites.
# Two diffusion islands, left to right (p row over n row, | = gate column):
#   island 1  p: X |D| n1 |CLK| VPWR |CLK| Y      stage 1 (P1, P2) and precharge P3
#             n: X |D| VGND |CLK| n2 |X| Y        N1, foot N3, evaluate N2
#   island 2  p: QB |Y| VPWR  .  VPWR |QB| Q      P4, output pfet
#             n: QB |Y| n3 |CLK| VGND |QB| Q      N5, clocked foot N4, output nfet
# Every gate contact sits ON its column in the gap at y 0.93 (pad 0.27 x 0.33,
# columns 0.48 apart so neighbouring pads keep poly.2); the third column is split:
# bottom X (N2), top CLK (P3), its top half joined to the CLK column by a poly bar
# just under the pfets. X, Y and QB straps are li1 verticals; X, Y, QB and CLK
# cross the cell on met1 (tracks 0.53, 1.30, 1.78).

set W 0.42
set gy 0.93                             ;# gate contacts (licon.14: 0.19 above ndiff)
set L $T::L

# an on-column gate contact: cut, poly pad 0.27 wide x 0.33 tall, li pad the same height
proc ::hu::colcon {gx y} {
    set c [expr {$gx + $::T::L / 2}]
    hu::rect poly [expr {$c - 0.135}] [expr {$y - 0.165}] [expr {$c + 0.135}] [expr {$y + 0.165}]
    hu::cut pc $c $y
    hu::li [expr {$c - 0.085}] [expr {$y - 0.165}] [expr {$c + 0.085}] [expr {$y + 0.165}]
    return $c
}

hu::begin hu_dfxtp_tspc_1
set nb [expr {$T::n_bot - 0.13}]
set pt [expr {$T::p_top + 0.13}]

# --- island 1 ------------------------------------------------------------------
set sX 0.475; set g1 0.815; set s1 1.13; set g2 1.295; set s2 1.61; set g3 1.775; set sY 2.09
hu::fets n 0.35 [expr {$sY + 0.125}] $W [list $g1 $g2 $g3]
hu::fets p 0.35 [expr {$sY + 0.125}] $W [list $g1 $g2 $g3]
hu::gate $g1                            ;# D
hu::gate $g2                            ;# CLK
hu::gate $g3 $nb [expr {$gy + 0.165}]   ;# X (N2), bottom half
hu::gate $g3 1.50 $pt                   ;# CLK (P3), top half
hu::rect poly $g2 1.50 [expr {$g3 + $L}] 1.65   ;# CLK bar, 0.075 under the pfets
set cD [hu::colcon $g1 $gy]
set cC [hu::colcon $g2 $gy]
set cX [hu::colcon $g3 $gy]
# D and CLK pins on their contacts' li (CLK widened left onto the pin grid)
hu::pin D input [expr {$cD - 0.085}] [expr {$gy - 0.165}] [expr {$cD + 0.085}] [expr {$gy + 0.165}]
hu::pin CLK input 1.145 [expr {$gy - 0.165}] [expr {$cC + 0.085}] [expr {$gy + 0.165}]
# X strap: both drains at the left edge
hu::dcon n $sX $T::ncon_y
hu::dcon p $sX $T::pcon_y
hu::li [expr {$sX - 0.085}] 0.255 [expr {$sX + 0.085}] 2.125
# rails: N1 and N3 source to VGND, P2 and P3 source to VPWR
hu::cut ndc $s1 $T::ncon_y; hu::to_rail $s1 $T::ncon_y
hu::cut pdc $s2 $T::pcon_y; hu::to_rail $s2 $T::pcon_y
# Y strap: both drains, the strap 0.17 right of the X contact's li
hu::dcon n $sY $T::ncon_y
hu::dcon p $sY $T::pcon_y
set yS [expr {$cX + 0.085 + 0.17}]
hu::li $yS 0.255 [expr {$yS + 0.17}] 2.125

# --- island 2 ------------------------------------------------------------------
set tQB 2.61; set h1 2.875; set t1 3.19; set h2 3.355; set t2 3.67; set h3 3.835; set tQ 4.25
set x1 [expr {$tQB - 0.125}]; set x2 [expr {$tQ + 0.125}]
hu::fets n $x1 $x2 $W [list $h1 $h2 $h3]
hu::fets p $x1 $x2 $W [list $h1 $h3]
hu::gate $h1                            ;# Y
hu::gate $h2 $nb [expr {$gy + 0.165}]   ;# CLK (N4), bottom only
hu::gate $h3                            ;# QB
set cY [hu::colcon $h1 $gy]
set cK [hu::colcon $h2 $gy]
set cQ [hu::colcon $h3 $gy]
hu::dcon n $tQB $T::ncon_y
hu::dcon p $tQB $T::pcon_y
hu::li [expr {$tQB - 0.085}] 0.255 [expr {$tQB + 0.085}] 2.125
hu::cut pdc $t1 $T::pcon_y; hu::to_rail $t1 $T::pcon_y
hu::cut ndc $t2 $T::ncon_y; hu::to_rail $t2 $T::ncon_y
hu::dcon n $tQ $T::ncon_y
hu::dcon p $tQ $T::pcon_y
hu::pin Q output [expr {$tQ - 0.085}] 0.255 [expr {$tQ + 0.085}] 2.125

# --- met1 ----------------------------------------------------------------------
# X: strap -> N2's gate (track 0.53)
hu::via1 $sX 0.53
hu::via1 $cX $gy
hu::m1 $sX 0.53 $cX 0.53
hu::m1 $cX 0.53 $cX $gy
# CLK: pin -> N4's gate (track 1.78)
hu::via1 $cC $gy
hu::via1 $cK $gy
hu::m1 $cC $gy $cC 1.78
hu::m1 $cC 1.78 $cK 1.78
hu::m1 $cK 1.78 $cK $gy
# Y: strap -> P4/N5 gate (track 1.30)
set yV [expr {$yS + 0.085}]
hu::via1 $yV 1.30
hu::via1 $cY $gy
hu::m1 $yV 1.30 $cY 1.30
hu::m1 $cY 1.30 $cY $gy
# QB: strap -> output inverter gate (track 0.53)
hu::via1 $tQB 0.53
hu::via1 $cQ $gy
hu::m1 $tQB 0.53 $cQ 0.53
hu::m1 $cQ 0.53 $cQ $gy

hu::finish
