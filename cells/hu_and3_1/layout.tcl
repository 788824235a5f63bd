# hu_and3_1: X = A & B & C in the kit twin's 5 sites: hu_nand3_1's NAND3 and an
# output inverter (as the document builds AND), both Wn 0.52 / Wp 0.78, one
# finger each. Gates I, C, B, A from left to right, the inverter sharing the
# NAND's rail contacts:
#   nfet strip: X | I | VGND | C | stack | B | stack | A | nd
#   pfet strip: X | I | VPWR | C | nd | B | VPWR | A | nd
# Four gate pads in the one gap, 0.48 apart: a pad may lean 0.05 only where no
# gate is 0.21 away, so the shared rail contact takes 0.04 more diffusion (I to
# C pitch 0.47) and C's pad leans towards I. I leans left over the X column, so
# X crosses the gap on met1 (hu::gates_icba); the NAND's nd crosses it on met2 at the
# right (hu::riser2), so A's pad keeps room for the router's via.
hu::begin hu_and3_1
hu::gates_icba
hu::pin C input 0.82 0.87 0.99 1.2
hu::pin B input 1.17 0.87 1.47 1.2
hu::pin A input 1.78 0.87 1.95 1.2
# rails: the shared inverter / NAND sources, the middle NAND pfet source
hu::cut ndc 0.72 $T::ncon_y
hu::to_rail 0.72 $T::ncon_y
foreach x {0.72 1.60} {
    hu::cut pdc $x $T::pcon_y
    hu::to_rail $x $T::pcon_y
}
# nd: pfet drains at 1.17 and 2.03, the nfet drain at 2.03 up on met2
foreach x {1.17 2.03} {
    hu::cut pdc $x $T::pcon_y
    hu::cut pdc $x 1.58
    hu::li [expr {$x - 0.165}] 1.37 [expr {$x + 0.165}] 2.125
}
hu::n_drain_up 2.03
hu::riser2 2.03 1.455
hu::pin X output 0.105 1.71 0.435 2.125
hu::finish
