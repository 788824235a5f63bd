# hu_dfrtp_tspc_1: TSPC D flip-flop with active-low reset (14 devices, every finger
# 0.42 um), 10 sites: hu_dfxtp_tspc_1's width, the reset devices folded into it.
# One pfet strip across the cell; two nfet islands (| = gate column):
#   p: Q |QB| VPWR |Y| QB |RB| VPWR  .  VPWR |RB| X |D| n1 |CLK| VPWR |CLK| Y
#   n: Q |QB| VGND |Y| n3 |CLK| QB        X  |RB| nr |D| VGND |CLK| n2 |X| Y
#      output, stage 3 (PR2 on top)        stage 1 (PR1, NR1), stage 2
# Gate contacts sit on their columns at y 0.93 (pads 0.48 apart). Two columns
# are split: the third (bottom CLK: N4; top RESET_B: PR2, joined to the RESET_B
# column by a poly bar under the pfets) and the last (bottom X: N2; top CLK:
# P3, barred to the CLK column as in hu_dfxtp_tspc_1). QB and X change height
# on li1 at y 1.35, between the contact pads and the rail straps. QB and X cross on met1 at
# y 0.53, CLK at 1.30, Y at 1.78.

set W 0.42
set gy 0.93                             ;# gate contacts (licon.14: 0.19 above ndiff)
set L $T::L
set nb [expr {$T::n_bot - 0.13}]
set pt [expr {$T::p_top + 0.13}]
set bar {1.50 1.65}                     ;# poly bars 0.075 under the pfets (poly.4)
set jog {1.265 1.435}                   ;# li1 jogs: 0.17 over the pads, under the rail straps
# an on-column gate contact: a 0.27 x 0.33 poly pad, its li pad as tall
proc colpad {g} { hu::gpad [expr {$g + $::T::L / 2}] $::gy [expr {$::gy - 0.165}] [expr {$::gy + 0.165}]; expr {$g + $::T::L / 2} }

hu::begin hu_dfrtp_tspc_1

# columns (left edges) and contact positions; pads 0.48 apart, contacts 0.055
# from the gates where the islands meet
set kQB 0.435; set kY 0.915; set kS 1.395
set cR 2.525; set cD 3.005; set cC 3.485; set cX 3.965
set aQ 0.26; set aV 0.75; set aB 1.23; set aN [expr {$kS + $L + 0.14}]
set bX [expr {$cR - 0.14}]; set b1 [expr {$cR + 0.315}]; set bG [expr {$cD + 0.315}]
set bV [expr {$cC + 0.315}]; set bY [expr {$cX + 0.295}]

# --- devices -------------------------------------------------------------------
hu::fets p 0.135 [expr {$bY + 0.125}] $W [list $kQB $kY $kS $cR $cD $cC $cX]
hu::fets n 0.135 [expr {$aN + 0.125}] $W [list $kQB $kY $kS]
hu::fets n [expr {$bX - 0.125}] [expr {$bY + 0.125}] $W [list $cR $cD $cC $cX]
foreach g [list $kQB $kY $cR $cD $cC] { hu::gate $g }
hu::gate $kS $nb [expr {$gy + 0.165}]   ;# CLK (N4), bottom
hu::gate $kS [lindex $bar 0] $pt        ;# RESET_B (PR2), top
hu::gate $cX $nb [expr {$gy + 0.165}]   ;# X (N2), bottom
hu::gate $cX [lindex $bar 0] $pt        ;# CLK (P3), top
hu::rect poly $kS [lindex $bar 0] [expr {$cR + $L}] [lindex $bar 1]   ;# RESET_B bar
hu::rect poly $cC [lindex $bar 0] [expr {$cX + $L}] [lindex $bar 1]   ;# CLK bar
set pQB [colpad $kQB]; set pY [colpad $kY]; set pK [colpad $kS]
set pR [colpad $cR]; set pD [colpad $cD]; set pC [colpad $cC]; set pX [colpad $cX]

# --- pins ------------------------------------------------------------------------
hu::pin RESET_B input [expr {$pR - 0.085}] [expr {$gy - 0.165}] [expr {$pR + 0.085}] [expr {$gy + 0.165}]
hu::pin D input 2.885 [expr {$gy - 0.165}] [expr {$pD + 0.085}] [expr {$gy + 0.165}]
hu::pin CLK input [expr {$pC - 0.085}] [expr {$gy - 0.165}] [expr {$pC + 0.085}] [expr {$gy + 0.165}]
# Q: both drains on a strap at the cell edge, 0.17 clear of the QB pad
hu::dcon n $aQ $T::ncon_y
hu::dcon p $aQ $T::pcon_y
hu::pin Q output 0.085 0.255 0.255 2.125

# --- rails -----------------------------------------------------------------------
foreach x [list $aV $bG] { hu::cut ndc $x $T::ncon_y; hu::to_rail $x $T::ncon_y }
foreach x [list $aV $aN $bX $bV] { hu::cut pdc $x $T::pcon_y; hu::to_rail $x $T::pcon_y }

# --- QB: n drain (right of N4) up, over the third column to the p drain ----------
hu::dcon n $aN $T::ncon_y
hu::dcon p $aB $T::pcon_y
set sQB [expr {$pK + 0.085 + 0.17}]
hu::li $sQB 0.255 [expr {$sQB + 0.17}] [lindex $jog 1]
hu::li [expr {$aB - 0.085}] [lindex $jog 0] [expr {$sQB + 0.17}] [lindex $jog 1]
hu::li [expr {$aB - 0.085}] [lindex $jog 0] [expr {$aB + 0.085}] 2.125
# --- X: n drain (left of NR1) up, over the RESET_B column to the p drain ---------
hu::dcon n $bX $T::ncon_y
hu::dcon p $b1 $T::pcon_y
set sX [expr {$pR - 0.085 - 0.17 - 0.17}]
hu::li $sX 0.255 [expr {$sX + 0.17}] [lindex $jog 1]
hu::li $sX [lindex $jog 0] [expr {$b1 + 0.085}] [lindex $jog 1]
hu::li [expr {$b1 - 0.085}] [lindex $jog 0] [expr {$b1 + 0.085}] 2.125
# --- Y: both drains at the right end, the strap 0.17 clear of the X pad ----------
hu::dcon n $bY $T::ncon_y
hu::dcon p $bY $T::pcon_y
set sY [expr {$pX + 0.085 + 0.17}]
hu::li $sY 0.255 [expr {$sY + 0.17}] 2.125

# --- met1 ------------------------------------------------------------------------
# QB: strap -> output inverter's gate (y 0.53)
set vQB [expr {$sQB + 0.085}]
hu::via1 $vQB 0.53
hu::via1 $pQB $gy
hu::m1 $vQB 0.53 $pQB 0.53
hu::m1 $pQB 0.53 $pQB $gy
# X: strap -> N2's gate (y 0.53)
set vX [expr {$sX + 0.085}]
hu::via1 $vX 0.53
hu::via1 $pX $gy
hu::m1 $vX 0.53 $pX 0.53
hu::m1 $pX 0.53 $pX $gy
# CLK: pin -> N4's gate (y 1.30); the pin's via sits at the top of its pad, so
# that the label keeps the plan point (3.57, 0.85) clear of the contact
hu::via1 $pC [expr {$gy + 0.08}]
hu::via1 $pK $gy
hu::rect metal1 [expr {$pC - 0.145}] [expr {$gy + 0.08 - 0.115}] [expr {$pC + 0.145}] 1.37   ;# no notch up to the track
hu::m1 $pC 1.30 $pK 1.30
hu::m1 $pK 1.30 $pK $gy
# Y: strap -> P4/N5 gate (y 1.78)
set vY [expr {$sY + 0.085}]
hu::via1 $vY 1.78
hu::via1 $pY $gy
hu::m1 $vY 1.78 $pY 1.78
hu::m1 $pY 1.78 $pY $gy

hu::finish
