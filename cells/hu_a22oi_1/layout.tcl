# hu_a22oi_1: Y = !((A1 & A2) | (B1 & B2)) on the four-input frame hu::gates_22
# (gates A2 A1 B1 B2 left to right, columns 0.56 apart so the four gate contacts fit
# in the gap 0.21 apart and Y crosses the gap between B1's and B2's contacts):
#   nfet: VGND | A2 | na | A1 | Y | B1 | nb | B2 | VGND   (stacks A1-A2, B1-B2; A1, B1 at Y)
#   pfet: m | A2 | VPWR | A1 | m | B1 | Y | B2 | m        (A1 || A2 to VPWR, B1 || B2 to Y)
# The three m columns are joined on li1 by a bar under the VPWR strap (left pair) and
# a bar along the top of the strip over Y's column (right pair): Y's pfet contact
# sits low in its column, 1.51, to leave room for that bar.
hu::begin hu_a22oi_1
lassign [hu::gates_22] x0 x1 x2 x3 x4
# VGND: both ends of the nfet strip; VPWR: the pfet column between A2 and A1
foreach x [list $x0 $x4] {
    hu::cut ndc $x $T::ncon_y
    hu::to_rail $x $T::ncon_y
}
hu::cut pdc $x1 $T::pcon_y
hu::to_rail $x1 $T::pcon_y
# m: three pfet contacts at the top, joined below the VPWR strap and along the top
foreach x [list $x0 $x2 $x4] {
    hu::cut pdc $x $T::pcon_y
    hu::li [expr {$x - 0.165}] 1.835 [expr {$x + 0.165}] 2.125
}
foreach x [list $x0 $x2] { hu::li [expr {$x - 0.085}] 1.45 [expr {$x + 0.085}] 2.125 }
hu::li [expr {$x0 - 0.085}] 1.45 [expr {$x2 + 0.085}] 1.62
hu::li [expr {$x2 - 0.165}] 1.915 [expr {$x4 + 0.165}] 2.125
# Y: pfet contact low in its column, down through the gap, over to the nfet contact
hu::cut pdc $x3 1.51
hu::li [expr {$x3 - 0.165}] 1.425 [expr {$x3 + 0.165}] 1.595
hu::cut ndc $x2 $T::ncon_y
hu::li [expr {$x2 - 0.165}] 0.255 [expr {$x2 + 0.165}] 0.545
hu::li [expr {$x2 - 0.085}] 0.53 [expr {$x3 + 0.085}] 0.70
hu::pin Y output [expr {$x3 - 0.085}] 0.53 [expr {$x3 + 0.085}] 1.595
hu::finish
