# hu_o22ai_1: Y = !((A1 | A2) & (B1 | B2)), the dual of hu_a22oi_1 on its frame
# (hu::gates_22: gates A2 A1 B1 B2, columns 0.56 apart):
#   nfet: m | A2 | VGND | A1 | m | B1 | Y | B2 | m    (A1 || A2 to VGND, B1 || B2 to Y)
#   pfet: VPWR | A2 | pa | A1 | Y | B1 | pb | B2 | VPWR  (stacks; A1, B1 at Y)
# The three m columns cannot be joined on li1: between the VGND strap and the gap's
# contact row there is 0.325 um, not the 0.51 a bar needs (the contact row sits low,
# under the psdm band), so a met1 bar joins them just above the VGND rail (met1.2).
# Y runs from its pfet contact along the top of the strip, down the gap between B1's
# and B2's contacts, to its nfet contact.
hu::begin hu_o22ai_1
lassign [hu::gates_22] x0 x1 x2 x3 x4
# VGND between A2 and A1; VPWR at both ends of the pfet strip
hu::cut ndc $x1 $T::ncon_y
hu::to_rail $x1 $T::ncon_y
foreach x [list $x0 $x4] {
    hu::cut pdc $x $T::pcon_y
    hu::to_rail $x $T::pcon_y
}
# m: three nfet contacts, each with a via onto the met1 bar
foreach x [list $x0 $x2 $x4] {
    hu::cut ndc $x $T::ncon_y
    hu::li [expr {$x - 0.165}] 0.255 [expr {$x + 0.165}] 0.645
    hu::via1 $x 0.52
}
hu::m1h $x0 $x4 0.52
# Y: pfet contact between A1 and B1, along the top to the fourth column, down the gap
hu::cut pdc $x2 $T::pcon_y
hu::cut pdc $x2 1.58
hu::li [expr {$x2 - 0.165}] 1.835 [expr {$x3 + 0.085}] 2.125
hu::li [expr {$x2 - 0.085}] 1.415 [expr {$x2 + 0.085}] 2.125
hu::cut ndc $x3 $T::ncon_y
hu::li [expr {$x3 - 0.165}] 0.255 [expr {$x3 + 0.165}] 0.545
hu::pin Y output [expr {$x3 - 0.085}] 0.255 [expr {$x3 + 0.085}] 2.125
hu::finish
