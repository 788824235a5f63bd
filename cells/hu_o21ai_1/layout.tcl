# hu_o21ai_1: Y = !((A1 | A2) & B1), six devices, Wn 0.52 and Wp 0.78 (the
# template's widest single fingers); the dual of hu_a21oi_1. Gates A2 A1 B1:
#   nfet: q    | A2 | VGND | A1 | q | B1 | Y
#   pfet: VPWR | A2 | m    | A1 | Y | B1 | VPWR
# Upright gate pads (hu::gpad) contact all three gates in the one row. The
# nfet is too short for a channel beside its VGND strap, so the two q
# contacts join on met1 at y 0.60; Y crosses the contact row on met2.
hu::begin hu_o21ai_1
set gy $T::gcon_y
set gates {0.415 0.845 1.275}
hu::fets n 0.15 1.69 0.52 $gates
hu::fets p 0.15 1.69 0.78 $gates
foreach g $gates { hu::gate $g }
hu::gpad 0.44 $gy 0.87 1.325                ;# A2
hu::gpad 0.92 $gy 0.87 1.325                ;# A1
hu::gpad 1.45 $gy 0.87 1.325                ;# B1
# rails: the nfet between A2 and A1 to VGND, both pfet ends to VPWR
hu::cut ndc 0.705 $T::ncon_y
hu::to_rail 0.705 $T::ncon_y
foreach x {0.275 1.565} { hu::cut pdc $x $T::pcon_y; hu::to_rail $x $T::pcon_y }
# nfet cuts on vertical strips sit at y 0.42 so the strips keep li.5 clear of the rail
# q: both nfet contacts up to met1 at y 0.60
foreach x {0.275 1.135} {
    hu::cut ndc $x 0.42
    hu::li [expr {$x - 0.085}] 0.255 [expr {$x + 0.085}] 0.685
    hu::via1 $x 0.60
}
hu::m1 0.275 0.60 1.135 0.60
# Y: nfet end contact over to the pfet drain between A1 and B1 on met2, so that
# no met1 of Y hems B1's pad in (the router's via on B1 leaves east)
hu::cut ndc 1.565 0.42
hu::li 1.48 0.255 1.65 0.685
hu::vias 1.565 0.60 li metal2 v
hu::dcon p 1.135 $T::pcon_y
hu::li 1.05 1.665 1.22 2.0
hu::vias 1.135 1.75 li metal2 v
hu::wire metal2 0.14 1.565 0.60 1.565 1.75
hu::wire metal2 0.14 1.135 1.75 1.565 1.75
hu::pin A2 input 0.355 1.12 0.525 1.325
hu::pin A1 input 0.835 1.12 1.005 1.325
hu::pin B1 input 1.365 1.12 1.535 1.325
hu::pin Y output 1.48 0.505 1.65 0.685
hu::finish
