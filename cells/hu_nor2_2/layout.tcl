# hu_nor2_2: Y = !(A | B), two fingers per input (Wn 2 x 0.52 parallel, two
# series pfet stacks of 0.78) in the kit twin's 5 sites. Gates B A A B on the
# contacted 0.43 pitch, the dual of hu_nand2_2:
#   nfet strip: VGND | B | Y | A | VGND | A | Y | B | VGND
#   pfet strip: VPWR | B | stack | A | Y | A | stack | B | VPWR
# A's bar and contact sit over the middle column, the B pads lean out over the
# rail columns and join over met1 at y 1.87, as in hu_nand2_2; the two nfet Y
# drains join on a met1 bar at y 0.55 that climbs the middle column to the
# shared pfet drain.
hu::begin hu_nor2_2
set gates {0.43 0.86 1.29 1.72}
hu::fets n 0.165 2.135 0.52 $gates
hu::fets p 0.165 2.135 0.78 $gates
foreach g $gates { hu::gate $g }
set gy $T::gcon_y
# A: bar as tall as the narrow pad over the middle column
hu::rect poly 0.86 [expr {$gy - 0.165}] 1.44 [expr {$gy + 0.165}]
hu::pcon_v 1.15 $gy
hu::pin A input 1.065 0.87 1.235 1.2
# B: a pad leaning out of each B gate, joined over met1
hu::pcon_v 0.445 $gy
hu::pcon_v 1.855 $gy
hu::pin B input 0.36 1.12 0.53 1.2
foreach x {0.445 1.855} {
    hu::via1 $x $gy
    hu::m1 $x $gy $x 1.87
}
hu::m1h 0.445 1.855 1.87
# rails: nfet sources at the ends and the middle, pfet stack sources at the ends
foreach x {0.29 1.15 2.01} {
    hu::cut ndc $x $T::ncon_y
    hu::to_rail $x $T::ncon_y
}
foreach x {0.29 2.01} {
    hu::cut pdc $x $T::pcon_y
    hu::to_rail $x $T::pcon_y
}
# Y: nfet drains at 0.72 and 1.58 on a met1 bar, up the middle column to the
# pfet drain at 1.15
foreach x {0.72 1.58} {
    hu::dcon n $x $T::ncon_y
    hu::li [expr {$x - 0.165}] 0.255 [expr {$x + 0.165}] 0.64
    hu::via1 $x 0.55
}
hu::m1h 0.72 1.58 0.55
hu::cut pdc 1.15 $T::pcon_y
hu::li 0.985 1.37 1.315 2.125
hu::via1 1.15 1.5
hu::m1 1.15 0.55 1.15 1.5
hu::pin Y output 0.985 1.70 1.315 1.87
hu::finish
