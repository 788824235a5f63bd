# hu_a21oi_1: Y = !((A1 & A2) | B1), six devices, Wn 0.52 and Wp 0.78 (the
# template's widest single fingers). Gates A2 A1 B1 at the 0.43 pitch:
#   nfet: VGND | A2 | m | A1 | Y | B1 | VGND
#   pfet: q    | A2 | VPWR | A1 | q | B1 | Y
# All three gates are contacted in the one contact row by upright pads
# (hu::gpad); the two q contacts join along a channel at y 1.58 under the
# VPWR strap; Y crosses the contact row from its nfet drain to its pfet drain on
# met2 (on met1 it hemmed the B1 or A1 pad in: the router shorted them).
hu::begin hu_a21oi_1
set gy $T::gcon_y
set gates {0.415 0.845 1.275}
hu::fets n 0.15 1.69 0.52 $gates
hu::fets p 0.15 1.69 0.78 $gates
foreach g $gates { hu::gate $g }
hu::gpad 0.44 $gy 0.87 1.325                ;# A2
hu::gpad 0.92 $gy 0.87 1.325                ;# A1
hu::gpad 1.45 $gy 0.87 1.325                ;# B1
# rails: both nfet ends to VGND, the pfet between A2 and A1 to VPWR
foreach x {0.275 1.565} { hu::cut ndc $x $T::ncon_y; hu::to_rail $x $T::ncon_y }
hu::cut pdc 0.705 $T::pcon_y
hu::to_rail 0.705 $T::pcon_y
# q: both pfet contacts low, one li1 channel under the VPWR strap
hu::cut pdc 0.275 1.58
hu::cut pdc 1.135 1.58
hu::li 0.11 1.495 1.30 1.665
# Y: nfet drain (cut raised so its strip keeps li.5 clear of the rail) and the
# pfet end contact, joined on met2
hu::cut ndc 1.135 0.42
hu::li 1.05 0.255 1.22 0.685
hu::vias 1.135 0.60 li metal2 v
hu::dcon p 1.565 $T::pcon_y
hu::li 1.48 1.665 1.65 2.0
hu::vias 1.565 1.75 li metal2 v
hu::wire metal2 0.14 1.135 0.60 1.135 1.75
hu::wire metal2 0.14 1.135 1.75 1.565 1.75
hu::pin A2 input 0.355 1.12 0.525 1.325
hu::pin A1 input 0.835 1.12 1.005 1.325
hu::pin B1 input 1.365 1.12 1.535 1.325
hu::pin Y output 1.05 0.505 1.22 0.685
hu::finish
