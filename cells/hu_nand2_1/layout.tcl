# hu_nand2_1: Y = !(A & B). nfets in series (B at ground, A at the output),
# pfets in parallel. Wn 0.52 and Wp 0.78, one finger each (template's widest).
# Gate order left to right: B, A.
#   nfet strip: VGND | B | stack node (shared diffusion, no contact) | A | Y
#   pfet strip: VPWR | B | Y | A | VPWR
hu::begin hu_nand2_1
hu::fets n 0.35 1.46 0.52 {0.615 1.045}
hu::fets p 0.35 1.46 0.78 {0.615 1.045}
hu::gate 0.615
hu::gate 1.045
# B: gate contact left of its gate, pin strip on the left as in hu_inv_1
hu::pcon 0.435 $T::gcon_y
hu::rect poly 0.435 [expr {$T::gcon_y - 0.135}] 0.765 [expr {$T::gcon_y + 0.135}]
hu::pin B input 0.35 0.715 0.52 1.665
# A: gate contact right of its gate, pin strip on the right
hu::pcon 1.375 $T::gcon_y
hu::rect poly 1.045 [expr {$T::gcon_y - 0.135}] 1.375 [expr {$T::gcon_y + 0.135}]
hu::pin A input 1.29 0.715 1.55 1.665
# sources to the rails: nfet B source, both pfet sources
hu::cut ndc 0.475 $T::ncon_y
hu::to_rail 0.475 $T::ncon_y
hu::cut pdc 0.475 $T::pcon_y
hu::to_rail 0.475 $T::pcon_y
hu::cut pdc 1.335 $T::pcon_y
hu::to_rail 1.335 $T::pcon_y
# Y: the shared pfet drain (between the gates) down over the stack node,
# then along the nfet contact row to the A nfet drain
hu::cut pdc 0.905 $T::pcon_y
hu::cut pdc 0.905 1.58
hu::cut ndc 1.335 $T::ncon_y
hu::li 0.82 [expr {$T::ncon_y - 0.085}] 1.50 [expr {$T::ncon_y + 0.085}]
# li.5: 0.08 past the pfet drain cuts along x
hu::li 0.74 1.495 1.07 2.125
hu::pin Y output 0.82 [expr {$T::ncon_y - 0.085}] 0.99 2.085
hu::finish
