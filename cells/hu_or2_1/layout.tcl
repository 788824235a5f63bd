# hu_or2_1: X = A | B, the document's OR: its NOR (Table 3 "NOR") followed by an
# output inverter ("OR inverter", section 3.4.2) in one cell.
# NOR: parallel nfets 0.52, two series pfet stacks of 0.78 (gates A B B A).
# Output inverter: two fingers each, Wn 2 x 0.52, Wp 2 x 0.78.
# The NOR2 is ::hu::nor2_core (lib/magic/draw.tcl), as in hu_nor2_1.

hu::begin hu_or2_1
hu::nor2_core
# output inverter: VGND/VPWR | g 2.855 | X | g 3.285 | VGND/VPWR
hu::fets n 2.59 3.70 0.52 {2.855 3.285}
hu::fets p 2.59 3.70 0.78 {2.855 3.285}
hu::gate 2.855
hu::gate 3.285
# its gate pad left of the first finger, a poly bar joining both fingers
hu::pcon 2.775 $T::gcon_y
hu::rect poly 2.775 [expr {$T::gcon_y - 0.135}] 3.435 [expr {$T::gcon_y + 0.135}]
hu::li 2.69 0.87 2.86 1.2
foreach x {2.715 3.575} {
    hu::cut ndc $x $T::ncon_y; hu::to_rail $x $T::ncon_y
    hu::cut pdc $x $T::pcon_y; hu::to_rail $x $T::pcon_y
}
hu::cut ndc 3.145 $T::ncon_y
hu::cut pdc 3.145 $T::pcon_y
hu::cut pdc 3.145 1.58
# inner node: the NOR output leg to the inverter's gate pad over met1, on a low
# track at y 0.60 (clear of the B pad, so B keeps a free via landing at gcon_y),
# then up at x 2.775 to the gate pad's via at gcon_y
hu::via1 0.905 0.60
hu::via1 2.775 $T::gcon_y
hu::rect metal1 0.76 0.485 2.92 0.715
hu::rect metal1 2.63 0.485 2.92 [expr {$T::gcon_y + 0.115}]
hu::pin A input 0.35 0.715 0.52 1.665
hu::pin B input 1.25 0.87 1.60 1.2
# X: li pads 0.08 past the cuts in x (li.5), a narrower spine past the gate pad
hu::li 2.98 0.255 3.31 0.70
hu::li 2.98 1.37 3.31 2.125
hu::pin X output 3.06 0.255 3.26 2.125
hu::finish
