# hu_dfxtp_mstg_1: static master-slave transmission-gate D flip-flop, rising edge.
# 18 transistors, all at the 0.42 um minimum:
#   CLK inverter (CKN) | master TG pair D -[in]- M -[fb]- MF | MF <- MB, M -> MB
#   | slave TG pair MB -[in]- S -[fb]- SF | SF <- Q, S -> Q
# Each TG pair is hu::tg_pair (split gate columns): column a the input TG,
# column b the feedback TG. Master: a = (nfet CKN, pfet CLK), b = (nfet CLK,
# pfet CKN); slave the other way round. Each stage's feedback inverter is
# mirrored (output on the left) so that its output meets c3 on li in the nfet
# row, and its last strip (MB, Q) is the stage's output.
#   met1 ylo   CLK: pin -> master a (riser) -> master b's arm; slave: CKN a -> b's arm
#   met1 1.81  CKN: inverter drain -> master b -> slave a (riser down to ylo)
#   met2 ylo   CLK: master b's arm -> slave a's arm -> slave b (up to yhi)
#   met1 0.5   M and S to their inverters; met1 yhi MB and Q back to the feedback inverters
set W 0.42
set ylo 0.93
set yhi 1.405
set gy $T::gcon_y

hu::begin hu_dfxtp_mstg_1

# CLK -> CKN
hu::input_inverter $W $W $ylo
hu::via1 0.435 $ylo
hu::li 0.35 0.715 0.52 1.665
hu::pin CLK input 0.35 1.015 0.52 1.665
hu::dcon n 0.905 $T::ncon_y
hu::dcon p 0.905 $T::pcon_y
hu::li 0.82 0.255 0.99 2.125
hu::via1 0.905 1.81

# one stage: TG pair at x0, feedback inverter (mirrored), forward inverter.
# Returns the pair's dict plus the forward inverter's output x (key out).
proc stage {x0} {
    set W 0.42; set ylo 0.93; set yhi 1.405
    set P [hu::tg_pair $x0 $W $ylo $yhi]
    dict with P {}
    hu::li [expr {$ar - 0.165}] [expr {$ylo - 0.085}] [expr {$ar + 0.165}] [expr {$ylo + 0.085}]
    hu::via1 $ar $ylo
    hu::m1 $a $ylo $a $yhi
    hu::m1 $a $ylo $ar $ylo
    # feedback inverter: output strip xf (to c3 in the nfet row), pad at yhi
    lassign [hu::chain_inv [expr {$ar + 0.30}] $W $W $yhi 0.15 1] xpf xf
    hu::li $c3 0.255 $xf 0.465
    # forward inverter: input from c2 on met1 at 0.5, output xo back to the feedback pad at yhi
    lassign [hu::chain_inv [expr {$xpf + 0.455}] $W $W $::T::gcon_y] xpo xo
    hu::via1 $c2 0.5
    hu::m1 $c2 0.5 $xpo 0.5
    hu::m1 $xpo 0.5 $xpo $::T::gcon_y
    hu::via1 $xpo $::T::gcon_y
    hu::via1 $xo $yhi
    hu::via1 $xpf $yhi
    hu::m1 $xpf $yhi $xo $yhi
    dict set P out $xo
    return $P
}

set M [stage 1.355]
# master: CLK from the pin along ylo; CKN to column a's nfet arm on li and to
# column b's pfet pad on met1 at 1.81, on to the slave's column a
hu::m1 0.435 $ylo [dict get $M a] $ylo
hu::li 0.82 [expr {$ylo - 0.165}] [expr {[dict get $M al] + 0.085}] [expr {$ylo + 0.165}]
hu::m1 [dict get $M b] $yhi [dict get $M b] 1.81
hu::pin D input [expr {[dict get $M c1] - 0.085}] 0.255 [expr {[dict get $M c1] + 0.085}] 2.125

# slave, its input MB joined to c1 on li in the nfet row (under the arm pad)
set S [stage [expr {[dict get $M out] + 0.715}]]
hu::li [dict get $M out] 0.255 [dict get $S c1] 0.465
hu::m1 0.905 1.81 [dict get $S a] 1.81
hu::m1 [dict get $S a] $yhi [dict get $S a] 1.81
# CLK on met2 at ylo: master b's arm -> slave a's arm (li pad, stack) -> slave b's pad
set al [dict get $S al]; set b [dict get $S b]
hu::vias [dict get $M ar] $ylo metal1 metal2
hu::li [expr {$al - 0.085}] [expr {$ylo - 0.165}] [expr {$al + 0.085}] [expr {$ylo + 0.165}]
hu::to_m2 $al $ylo
hu::vias $b $yhi metal1 metal2 v
hu::wire metal2 0.14 [dict get $M ar] $ylo $b $ylo
hu::wire metal2 0.14 $b $ylo $b $yhi
set xq [dict get $S out]
hu::pin Q output [expr {$xq - 0.085}] 0.255 [expr {$xq + 0.085}] 2.125
hu::finish
