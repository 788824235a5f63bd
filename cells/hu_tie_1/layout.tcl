# hu_tie_1: constant HI and LO through devices, never a bare rail.
# The pfet (source VPWR, gate LO) drives HI; the nfet (source VGND, gate HI)
# drives LO: each holds the other's gate, a stable pair. Three sites (the kit
# twin's). The two strips overlap in x by their drain columns (x 0.69):
#   nfet strip 0.135 .. 0.815: VGND | HI | LO
#   pfet strip 0.565 .. 1.245:        HI | LO | VPWR
# Each gate contact sits in the gap over the far end of the other strip, as far
# out as npc.2 lets it (cut 0.235 from the cell edge), so that LO climbs on the
# right and HI falls on the left without crossing.
hu::begin hu_tie_1
set gy $T::gcon_y
hu::fets n 0.135 0.815 0.42 0.40
hu::fets p 0.565 1.245 0.42 0.83
# nfet gate (HI): poly up from below the nfet to its pad over the VGND column
hu::gate 0.40 {} [expr {$gy + 0.165}]
hu::gpad 0.32 $gy [expr {$gy - 0.165}] [expr {$gy + 0.165}]
hu::rect poly 0.32 [expr {$gy - 0.165}] 0.55 [expr {$gy + 0.165}]
# pfet gate (LO): poly down from above the pfet to its pad over the VPWR column
hu::gate 0.83 [expr {$gy - 0.165}] {}
hu::gpad 1.06 $gy [expr {$gy - 0.165}] [expr {$gy + 0.165}]
hu::rect poly 0.83 [expr {$gy - 0.165}] 1.06 [expr {$gy + 0.165}]
# sources to the rails
hu::cut ndc 0.26 $T::ncon_y
hu::to_rail 0.26 $T::ncon_y
hu::cut pdc 1.12 $T::pcon_y
hu::to_rail 1.12 $T::pcon_y
# LO: the nfet drain along the contact row and up the right to the pfet gate's pad;
# the row reaches 0.63 so that a via at the pin point (0.85, 0.51) sits on li1
hu::cut ndc 0.69 $T::ncon_y
hu::pin LO output 0.525 0.255 1.145 0.63
hu::li 0.975 0.255 1.145 [expr {$gy + 0.165}]
# HI: the pfet drain down the middle and across to the nfet gate's pad on the left
hu::cut pdc 0.69 $T::pcon_y
hu::li 0.525 1.835 0.855 2.125
hu::li 0.605 1.37 0.775 2.125
hu::pin HI output 0.235 1.37 0.775 1.665
hu::li 0.235 [expr {$gy - 0.165}] 0.405 1.665
hu::finish
