# hu_tie_1: constant HI and LO through devices, never a bare rail.
# The pfet (source VPWR, gate LO) drives HI; the nfet (source VGND, gate HI)
# drives LO: each holds the other's gate, a stable pair. Four sites.
# nfet on the left (gate 0.615), pfet on the right (gate 1.075), so each gate
# contact sits on the side of the net that drives it.
hu::begin hu_tie_1
hu::fets n 0.35 1.03 0.42 0.615
hu::fets p 0.81 1.49 0.42 1.075
# nfet gate (HI): contact left, poly up from below the nfet
hu::gate 0.615 {} 1.17
hu::pcon 0.435 $T::gcon_y
hu::rect poly 0.435 [expr {$T::gcon_y - 0.135}] 0.765 [expr {$T::gcon_y + 0.135}]
# pfet gate (LO): contact right, poly down from above the pfet
hu::gate 1.075 0.9 {}
hu::pcon 1.255 $T::gcon_y
hu::rect poly 1.075 [expr {$T::gcon_y - 0.135}] 1.255 [expr {$T::gcon_y + 0.135}]
# sources to the rails
hu::cut ndc 0.475 $T::ncon_y
hu::to_rail 0.475 $T::ncon_y
hu::cut pdc 1.365 $T::pcon_y
hu::to_rail 1.365 $T::pcon_y
# LO: nfet drain, across under HI to the pfet gate contact
hu::cut ndc 0.905 $T::ncon_y
hu::pin LO output 0.82 0.255 0.99 1.12
hu::li 0.82 0.95 1.42 1.12
hu::li 0.74 0.255 1.07 0.545
# HI: pfet drain, down and across over LO to the nfet gate contact
hu::cut pdc 0.935 $T::pcon_y
hu::pin HI output 0.85 1.29 1.02 2.125
hu::li 0.77 1.84 1.1 2.125
hu::li 0.35 1.29 1.02 1.46
hu::li 0.35 0.87 0.52 1.46
hu::finish
