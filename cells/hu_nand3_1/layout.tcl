# hu_nand3_1: Y = !(A & B & C) in the kit twin's 4 sites. nfets in series
# (C at ground, A at the output), pfets in parallel; Wn 0.52, Wp 0.78, one
# finger each. Three gates on the contacted 0.43 pitch, strip 0.15 .. 1.69.
#   nfet strip: VGND | C | stack | B | stack | A | Y
#   pfet strip: VPWR | C | Y | B | VPWR | A | Y
# Three gate contacts share the gap only as narrow pads 0.48 apart (hu::pcon_v).
# The nfet Y drain sits under A's pad, so it reaches the pfet drains over met1.
hu::begin hu_nand3_1
set gates {0.415 0.845 1.275}
hu::fets n 0.15 1.69 0.52 $gates
hu::fets p 0.15 1.69 0.78 $gates
foreach g $gates { hu::gate $g }
set gy $T::gcon_y
# gate pads: C leans left, B centred, A leans right, 0.21 between pads
hu::pcon_v 0.44 $gy
hu::pcon_v 0.92 $gy
hu::pcon_v 1.40 $gy
hu::pin C input 0.355 0.87 0.525 1.2
hu::pin B input 0.835 0.45 1.005 1.2
hu::pin A input 1.175 0.87 1.485 1.2
# rails: the C nfet source, the outer and middle pfet sources
hu::cut ndc 0.275 $T::ncon_y
hu::to_rail 0.275 $T::ncon_y
foreach x {0.275 1.135} {
    hu::cut pdc $x $T::pcon_y
    hu::to_rail $x $T::pcon_y
}
# Y: pfet drains at 0.705 and 1.565 joined under the VPWR strap, the nfet
# drain at 1.565 brought up on met1
# (each via clear of the diffusion contacts, so that it is one cut)
foreach x {0.705 1.565} {
    hu::cut pdc $x $T::pcon_y
    hu::li [expr {$x - 0.165}] 1.37 [expr {$x + 0.165}] 2.125
}
hu::cut pdc 0.705 1.58
hu::li 0.54 1.37 1.73 1.54
hu::dcon n 1.565 $T::ncon_y
hu::li 1.40 0.255 1.73 0.64
hu::via1 1.565 0.55
hu::via1 1.565 1.5
hu::m1 1.565 0.55 1.565 1.5
hu::pin Y output 1.40 1.70 1.73 1.87
hu::finish
