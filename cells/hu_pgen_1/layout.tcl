# hu_pgen_1: a pulse on P at every CLK rise, as wide as a three-stage delay.
#   CLK -> CKB (inverter) -> D1 -> D2 -> DL (three slow inverters, L = 0.25)
#   P = NOR(DL, CKB): high from CLK's rise (CKB falls) until DL rises.
# Each inverter on its own strip (hu::chain_inv), its input pad over its rail
# column so that the previous output reaches it on li at the gap height.
# NOR strip: nfet row P | DL | VGND | CKB | P, pfet row VPWR | DL | PM | CKB | P.
# CKB crosses the delay chain on met1 at yhi; P's left nfet drain joins the
# right strip on met1 at 0.5.
set W 0.42
set Ld 0.25
set gy $T::gcon_y
set yhi 1.405

hu::begin hu_pgen_1

lassign [hu::chain_inv 0.35 $W $W $gy] xpA xCKB
hu::li 0.35 0.715 0.52 1.665
hu::pin CLK input 0.35 1.2 0.52 1.665
lassign [hu::chain_inv 1.30 $W $W $gy $Ld] xp1 xD1
lassign [hu::chain_inv 2.35 $W $W $gy $Ld] xp2 xD2
lassign [hu::chain_inv 3.40 $W $W $gy $Ld] xp3 xDL
foreach {from to} [list $xCKB $xp1 $xD1 $xp2 $xD2 $xp3] {
    hu::li $from [expr {$gy - 0.085}] $to [expr {$gy + 0.085}]
}

# NOR2 strip
set x0 4.45
set c1 [expr {$x0 + 0.125}]; set g1 [expr {$c1 + 0.14}]
set c2 [expr {$c1 + 0.67}];  set g2 [expr {$c2 + 0.14}]
set c3 [expr {$g2 + $T::L + 0.14}]
hu::fets n $x0 [expr {$c3 + 0.125}] $W [list $g1 $g2]
hu::fets p $x0 [expr {$c3 + 0.125}] $W [list $g1 $g2]
hu::gate $g1
hu::gate $g2
# DL pad over c1 (li from the chain's last output), CKB pad over c2 at yhi
set p1 [expr {$c1 - 0.04}]
hu::pcon $p1 $gy
hu::rect poly $p1 [expr {$gy - 0.135}] [expr {$g1 + $T::L}] [expr {$gy + 0.135}]
hu::li $xDL [expr {$gy - 0.085}] [expr {$p1 + 0.085}] [expr {$gy + 0.085}]
hu::li [expr {$p1 - 0.085}] [expr {$gy - 0.165}] [expr {$p1 + 0.085}] [expr {$gy + 0.165}]
hu::gcon $c2 $yhi up 1
hu::rect poly $c2 [expr {$yhi - 0.135}] [expr {$g2 + $T::L}] [expr {$yhi + 0.135}]
hu::via1 $xCKB $yhi
hu::m1 $xCKB $yhi $c2 $yhi
# rails: c1 pfet and c2 nfet
hu::cut pdc $c1 $T::pcon_y; hu::to_rail $c1 $T::pcon_y
hu::cut ndc $c2 $T::ncon_y; hu::to_rail $c2 $T::ncon_y
# P: c1 nfet drain, c3 both rows
hu::dcon n $c1 $T::ncon_y
hu::li [expr {$c1 - 0.085}] 0.255 [expr {$c1 + 0.085}] 0.6
hu::via1 $c1 0.5
hu::dcon n $c3 $T::ncon_y
hu::dcon p $c3 $T::pcon_y
hu::via1 $c3 0.5
hu::m1 $c1 0.5 $c3 0.5
hu::pin P output [expr {$c3 - 0.085}] 0.255 [expr {$c3 + 0.085}] 2.125
hu::finish
