# hu_nand2_1: Y = !(A & B) in the kit twin's 3 sites. nfets in series (B at
# ground, A at the output), pfets in parallel; Wn 0.52, Wp 0.78, one finger each
# (the template's widest). Two gates on the contacted 0.43 pitch, one strip per row
# from 0.135 to 1.245 (diff/tap.3 0.27 across the cell edge, half each side):
#   nfet strip: VGND | B | stack node (shared diffusion, no contact) | A | Y
#   pfet strip: VPWR | B | Y | A | VPWR
# Both gate contacts sit in the gap pushed out over the end contact columns, as
# far as npc.2 allows (cut 0.235 from the cell edge: 0.1 npc each side of a seam
# and 0.27 between neighbours' npc), so that Y crosses the gap on li1 between them
# (li.3 0.17 to each pad): no met1 in the cell.
hu::begin hu_nand2_1
set gy $T::gcon_y
hu::fets n 0.135 1.245 0.52 {0.40 0.83}
hu::fets p 0.135 1.245 0.78 {0.40 0.83}
hu::gate 0.40
hu::gate 0.83
# B: pad over the left end column, bridged to its gate; pin on li1 out to x 0.17
hu::gpad 0.32 $gy [expr {$gy - 0.165}] [expr {$gy + 0.165}]
hu::rect poly 0.32 [expr {$gy - 0.165}] 0.55 [expr {$gy + 0.165}]
hu::pin B input 0.15 0.715 0.405 1.245
# A: pad over the right end column; pin on li1 out to x 1.19 (0.17 above Y's foot)
hu::gpad 1.06 $gy [expr {$gy - 0.165}] [expr {$gy + 0.165}]
hu::rect poly 0.83 [expr {$gy - 0.165}] 1.06 [expr {$gy + 0.165}]
hu::pin A input 0.975 0.80 1.195 1.245
# sources to the rails: the B nfet's; both pfets' through two cuts each (a pdc is
# 585 ohm in the kit's extraction: one cut made the rise 10% slower), the strap
# from 0.08 below the second cut (li.5), 0.17 above the pins (li.3)
hu::cut ndc 0.26 $T::ncon_y
hu::to_rail 0.26 $T::ncon_y
foreach x {0.26 1.12} {
    hu::cut pdc $x $T::pcon_y
    hu::cut pdc $x 1.58
    hu::li [expr {$x - 0.085}] 1.415 [expr {$x + 0.085}] $T::row_h
}
# Y: the shared pfet drain (two cuts) straight down the middle between the pads,
# over the stack node, and along the nfet contact row to the A nfet drain;
# its foot reaches up to 0.63 so that a via at the pin point (0.85, 0.51) sits on li1
hu::cut pdc 0.69 $T::pcon_y
hu::cut pdc 0.69 1.58
hu::cut ndc 1.12 $T::ncon_y
hu::li 0.525 1.835 0.855 2.125
hu::li 0.575 0.255 0.805 2.125
hu::pin Y output 0.575 0.255 1.285 0.63
hu::finish
