# hu_pgen_1: a pulse on P at every CLK rise, as wide as a three-stage delay.
#   CLK -> D1 -> D2 -> DLB (three slow inverters, L = 0.25: DLB = !CLK, late)
#   PB = NAND(DLB, CLK), P = !PB: high from CLK's rise until DLB falls.
# The inverters sit on their own strips (hu::chain_inv), each input pad over
# its rail column so that the previous output reaches it on li at the gap height.
# NAND strip: nfet row VGND | DLB | NM | CLK | PB, pfet row VPWR | DLB | PB | CLK | VPWR.
# CLK crosses the chain on met1 at yhi to the NAND's CLK pad; the output
# inverter (pfet 0.78) drives the latch's GATE.
set W 0.42
set Ld 0.25
set gy $T::gcon_y
set ylo 0.93
set yhi 1.405

hu::begin hu_pgen_1

lassign [hu::chain_inv 0.35 $W $W $gy $Ld] xpC xD1
hu::li 0.35 0.715 0.52 1.665
hu::pin CLK input 0.35 1.2 0.52 1.665
hu::via1 0.435 $yhi
lassign [hu::chain_inv 1.50 $W $W $gy $Ld] xp2 xD2
lassign [hu::chain_inv 2.65 $W $W $gy $Ld] xp3 xDLB
foreach {from to} [list $xD1 $xp2 $xD2 $xp3] {
    hu::li $from [expr {$gy - 0.085}] $to [expr {$gy + 0.085}]
}

# NAND2 strip
set x0 3.80
set c1 [expr {$x0 + 0.125}]; set g1 [expr {$c1 + 0.14}]
set c2 [expr {$c1 + 0.43}];  set g2 [expr {$c2 + 0.14}]
set c3 [expr {$c2 + 0.43}]
hu::fets n $x0 [expr {$c3 + 0.125}] $W [list $g1 $g2]
hu::fets p $x0 [expr {$c3 + 0.125}] $W [list $g1 $g2]
hu::gate $g1
hu::gate $g2
# DLB pad over c1 (li from the chain's last output)
set p1 [expr {$c1 - 0.04}]
hu::pcon $p1 $gy
hu::rect poly $p1 [expr {$gy - 0.135}] [expr {$g1 + $T::L}] [expr {$gy + 0.135}]
hu::li [expr {$p1 - 0.085}] [expr {$gy - 0.165}] [expr {$p1 + 0.085}] [expr {$gy + 0.165}]
hu::li $xDLB [expr {$gy - 0.085}] $p1 [expr {$gy + 0.085}]
# CLK pad over c3 at yhi, met1 from the pin
set p3 [expr {$c3 + 0.04}]
hu::pcon $p3 $yhi
hu::rect poly $g2 [expr {$yhi - 0.135}] $p3 [expr {$yhi + 0.135}]
hu::li [expr {$p3 - 0.085}] [expr {$yhi - 0.165}] [expr {$p3 + 0.085}] [expr {$yhi + 0.165}]
hu::via1 $p3 $yhi
hu::m1 0.435 $yhi $p3 $yhi
# rails: c1 both rows, c3 pfet
hu::cut ndc $c1 $T::ncon_y; hu::to_rail $c1 $T::ncon_y
hu::cut pdc $c1 $T::pcon_y; hu::to_rail $c1 $T::pcon_y
hu::cut pdc $c3 $T::pcon_y; hu::to_rail $c3 $T::pcon_y
# PB: c3 nfet drain up to ylo, across to c2's pfet drain and on to the output pad
hu::dcon n $c3 $T::ncon_y
hu::li [expr {$c3 - 0.085}] 0.255 [expr {$c3 + 0.085}] 1.015
hu::dcon p $c2 $T::pcon_y
hu::li [expr {$c2 - 0.085}] 0.765 [expr {$c2 + 0.085}] 2.125
hu::li [expr {$c2 - 0.085}] 0.765 [expr {$c3 + 0.085}] 0.935

# output inverter PB -> P
lassign [hu::chain_inv [expr {$c3 + 0.495}] $W 0.78 $ylo] xpo xP
hu::li $c3 [expr {$ylo - 0.085}] $xpo [expr {$ylo + 0.085}]
hu::li 5.525 1.445 $xP 1.615
hu::pin P output 5.525 1.445 [expr {$xP + 0.085}] 1.615
hu::finish
