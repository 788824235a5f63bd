# hu_dlxtp_pulse_1: the latch hu_pgen_1's pulse drives, transparent while GATE = 1.
# 10 transistors, all at the 0.42 um minimum:
#   GATE inverter (GN) | TG pair: Q -[feedback TG]- X -[input TG]- D | X -> XB | XB -> Q
# The TG pair has split gate columns (hu::tg_pair): column a is the feedback TG
# (nfet GN, pfet GATE), column b the input TG (nfet GATE, pfet GN). As in the TG
# mux, column a's nfet arm meets the GN drain strip on li, GATE runs on met1 at
# ylo and GN at 1.81. X leaves on met1 at 0.5 to the first inverter's pad; Q comes
# back from the last strip to c1 on met2 at 0.5.
set W 0.42
set ylo 0.93
set yhi 1.405
set gy $T::gcon_y

hu::begin hu_dlxtp_pulse_1

# GATE -> GN
hu::input_inverter $W $W $ylo
hu::via1 0.435 $ylo
hu::li 0.35 0.715 0.52 1.665
hu::pin GATE input 0.35 1.015 0.52 1.665
hu::dcon n 0.905 $T::ncon_y
hu::dcon p 0.905 $T::pcon_y
hu::li 0.82 0.255 0.99 2.125
hu::via1 0.905 1.81

# TG pair: c1 = Q (feedback in), c2 = X, c3 = D
set P [hu::tg_pair 1.355 $W $ylo $yhi]
dict with P {}
hu::li 0.82 [expr {$ylo - 0.165}] [expr {$al + 0.085}] [expr {$ylo + 0.165}]
hu::li [expr {$ar - 0.165}] [expr {$ylo - 0.085}] [expr {$ar + 0.165}] [expr {$ylo + 0.085}]
hu::via1 $ar $ylo
# GATE on met1 at ylo: pin -> column a's pfet pad (riser) -> column b's nfet arm
hu::m1 0.435 $ylo $ar $ylo
hu::m1 $a $ylo $a $yhi
# GN on met1 at 1.81: inverter drain -> column b's pfet pad
hu::m1 0.905 1.81 $b 1.81
hu::m1 $b $yhi $b 1.81
hu::pin D input [expr {$c3 - 0.085}] 0.255 [expr {$c3 + 0.085}] 2.125

# X -> XB -> Q
lassign [hu::chain_inv 3.72 $W $W $gy] xpX xXB
lassign [hu::chain_inv 4.67 $W $W $gy] xpB xQ
hu::via1 $c2 0.5
hu::m1 $c2 0.5 $xpX 0.5
hu::m1 $xpX 0.5 $xpX $gy
hu::via1 $xpX $gy
hu::li $xXB [expr {$gy - 0.085}] $xpB [expr {$gy + 0.085}]
# Q back to c1 on met2
hu::to_m2 $c1 0.53
hu::to_m2 $xQ 0.53
hu::wire metal2 0.14 $c1 0.53 $xQ 0.53
hu::pin Q output [expr {$xQ - 0.085}] 0.255 [expr {$xQ + 0.085}] 2.125
hu::finish
