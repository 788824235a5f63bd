# hu_and2_1: X = A & B, built as the document builds AND (ccs_tg_adder_4bit
# 3.4.2): a NAND2 followed by a larger output inverter, inside one cell.
# NAND: Wn 0.52 (series, A at the output side, B at ground), Wp 0.78 (parallel).
# Output inverter: two fingers, Wn 2 x 0.52, Wp 2 x 0.78.
# Gate order left to right: A, B, I1, I2; one diffusion strip per device row.
#   nfet strip: nd | A | stack node (no contact) | B | VGND | I1 | X | I2 | VGND
#   pfet strip: VPWR | A | nd | B | VPWR | I1 | X | I2 | VPWR
# nd (the NAND output) runs from the nfet contact on the left, over the stack
# node to the shared pfet drain, then along a track over the pfet band to the
# inverter's gate contact.
hu::begin hu_and2_1
set gates {0.615 1.045 2.095 2.525}
hu::fets n 0.35 2.94 0.52 $gates
hu::fets p 0.35 2.94 0.78 $gates
foreach g $gates { hu::gate $g }
set gy $T::gcon_y
# A: gate contact left of its gate; the pin is the pad over the cut
hu::pcon 0.435 $gy
hu::rect poly 0.435 [expr {$gy - 0.135}] 0.765 [expr {$gy + 0.135}]
hu::pin A input 0.35 [expr {$gy - 0.165}] 0.52 [expr {$gy + 0.175}]
# B: gate contact right of its gate
hu::pcon 1.375 $gy
hu::rect poly 1.045 [expr {$gy - 0.135}] 1.375 [expr {$gy + 0.135}]
hu::pin B input 1.21 [expr {$gy - 0.085}] 1.54 [expr {$gy + 0.165}]
# inverter gates: one contact left of I1 (0.21 from B's pad), poly joining I1 and I2
hu::pcon 1.915 $gy
hu::rect poly 1.915 [expr {$gy - 0.135}] 2.675 [expr {$gy + 0.135}]
# rails: NAND nfet source (B side), pfet sources, inverter sources
hu::cut pdc 0.475 $T::pcon_y
hu::to_rail 0.475 $T::pcon_y
foreach x {1.645 2.815} {
    hu::cut ndc $x $T::ncon_y
    hu::to_rail $x $T::ncon_y
    hu::cut pdc $x $T::pcon_y
    hu::to_rail $x $T::pcon_y
}
# nd: A nfet drain (left), shared pfet drain, inverter gate contact
hu::cut ndc 0.475 $T::ncon_y
hu::cut pdc 0.905 $T::pcon_y
hu::cut pdc 0.905 1.58
hu::li 0.31 [expr {$T::ncon_y - 0.085}] 0.99 [expr {$T::ncon_y + 0.085}]
hu::li 0.82 [expr {$T::ncon_y - 0.085}] 0.99 2.085
hu::li 0.74 1.495 1.07 2.125
hu::li 0.82 1.375 2.0 1.615
hu::li 1.83 [expr {$gy - 0.165}] 2.0 1.615
# X: inverter drains between I1 and I2
hu::cut ndc 2.385 $T::ncon_y
hu::cut pdc 2.385 $T::pcon_y
hu::cut pdc 2.385 1.58
hu::pin X output 2.22 0.255 2.555 2.125
hu::finish
