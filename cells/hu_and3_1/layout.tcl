# hu_and3_1: X = A & B & C in the kit twin's 5 sites: hu_nand3_1's NAND3 and an
# output inverter (as the document builds AND), both Wn 0.52 / Wp 0.78, one
# finger each. Gates I, C, B, A from left to right on the contacted 0.43 pitch,
# the inverter sharing the NAND's rail contacts:
#   nfet strip: X | I | VGND | C | stack | B | stack | A | nd
#   pfet strip: X | I | VPWR | C | nd | B | VPWR | A | nd
# Four gate pads in the one gap, 0.48 apart (hu::pcon_v): a pad may lean 0.05
# only where no gate is 0.21 away, so the shared rail contact takes 0.04 more
# diffusion (I to C pitch 0.47) and C's pad leans towards I. I leans left over
# the X column, so X crosses the gap on met1, as the NAND's nd does on the right.
# nd runs on li1 under the VPWR straps (y 1.37 .. 1.54) to I's pad.
hu::begin hu_and3_1
set gates {0.41 0.88 1.31 1.74}
hu::fets n 0.145 2.155 0.52 $gates
hu::fets p 0.145 2.155 0.78 $gates
foreach g $gates { hu::gate $g }
set gy $T::gcon_y
hu::pcon_v 0.425 $gy
hu::pcon_v 0.905 $gy
hu::pcon_v 1.385 $gy
hu::pcon_v 1.865 $gy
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
# nd: pfet drains at 1.17 and 2.03, the nfet drain at 2.01 up on met1, and on
# li1 leftwards to I's pad
foreach x {1.17 2.03} {
    hu::cut pdc $x $T::pcon_y
    hu::cut pdc $x 1.58
    hu::li [expr {$x - 0.165}] 1.37 [expr {$x + 0.165}] 2.125
}
hu::li 0.34 1.37 2.195 1.54
hu::li 0.34 1.2 0.51 1.37
hu::dcon n 2.03 $T::ncon_y
hu::li 1.865 0.255 2.195 0.64
hu::via1 2.03 0.55
hu::via1 2.03 1.455
hu::m1 2.03 0.55 2.03 1.455
# X: inverter drains at 0.27, joined over met1 past I's pad
hu::dcon n 0.27 $T::ncon_y
hu::li 0.105 0.255 0.435 0.64
hu::via1 0.27 0.55
hu::cut pdc 0.27 $T::pcon_y
hu::li 0.105 1.71 0.435 2.125
hu::via1 0.27 1.795
hu::m1 0.27 0.55 0.27 1.795
hu::pin X output 0.105 1.71 0.185 2.125
hu::finish
