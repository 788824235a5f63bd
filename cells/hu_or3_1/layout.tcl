# hu_or3_1: X = A | B | C in the kit twin's 5 sites: hu_nor3_1's NOR3 and an
# output inverter (as the document builds OR), both Wn 0.52 / Wp 0.78, one
# finger each. Gates, pads, pins and the inverter are placed as in hu_and3_1;
# the NOR's device rows are the dual:
#   nfet strip: X | I | VGND | C | nd | B | VGND | A | nd
#   pfet strip: X | I | VPWR | C | stack | B | stack | A | nd
# The two nfet nd drains join on a met1 bar at y 0.55 that climbs the right
# column to the pfet nd drain; nd runs on li1 under the VPWR strap to I's pad.
hu::begin hu_or3_1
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
# rails: the shared inverter / NOR sources, the middle NOR nfet source
foreach x {0.72 1.60} {
    hu::cut ndc $x $T::ncon_y
    hu::to_rail $x $T::ncon_y
}
hu::cut pdc 0.72 $T::pcon_y
hu::to_rail 0.72 $T::pcon_y
# nd: nfet drains at 1.17 and 2.03 on met1, up to the pfet drain at 2.03, and
# on li1 leftwards to I's pad
foreach x {1.17 2.03} {
    hu::dcon n $x $T::ncon_y
    hu::li [expr {$x - 0.165}] 0.255 [expr {$x + 0.165}] 0.64
    hu::via1 $x 0.55
}
hu::m1h 1.17 2.03 0.55
hu::cut pdc 2.03 $T::pcon_y
hu::li 1.865 1.37 2.195 2.125
hu::li 0.34 1.37 2.195 1.54
hu::li 0.34 1.2 0.51 1.37
hu::via1 2.03 1.5
hu::m1 2.03 0.55 2.03 1.5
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
