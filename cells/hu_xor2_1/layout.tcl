# hu_xor2_1: X = A ^ B as !(A&B | n1), n1 = !(A|B): NOR2 into AOI21, 10 devices,
# Wn 0.52 and Wp 0.78 (the template's widest single fingers).
# One unbroken diffusion strip per device row, gates B A N A B (N = gate n1),
# found as a common Euler path of both networks:
#   nfet: VGND | B | m | A | X | N | VGND | A | n1 | B | VGND
#   pfet: q    | B | X | A | q | N | VPWR | A | p1 | B | n1
# Poly pitch 0.54 (not 0.43): each column gets its own contact in the one
# gate-contact row the gap allows, and pads must keep poly.2 to each other.
# The pads are shifted off their columns (A and B left, N right) so that X
# climbs on li1 between the A and N pads; A, B and n1 cross on met1.
hu::begin hu_xor2_1
set gy $T::gcon_y
set gates {0.43 0.97 1.51 2.05 2.59}
hu::fets n 0.165 3.005 0.52 $gates
hu::fets p 0.165 3.005 0.78 $gates
foreach g $gates { hu::gate $g }
# gate contacts: B, A, N, A, B (x of each cut)
foreach x {0.435 0.975 1.655 2.195 2.735} { hu::pcon $x $gy; hu::via1 $x $gy }
hu::li 0.35 0.87 0.52 1.325                 ;# B (left pad, the pin)
hu::li 0.89 0.87 1.06 1.20                  ;# A (left pad)
hu::li 1.57 0.87 1.74 1.665                 ;# N, up into the n1 channel
hu::li 2.11 0.87 2.28 1.325                 ;# A (right pad, the pin)
hu::li 2.65 0.87 2.82 1.20                  ;# B (right pad)
# rails: nfet VGND at both ends and mid-strip, pfet VPWR mid-strip
foreach x {0.29 1.855 2.88} { hu::cut ndc $x $T::ncon_y; hu::to_rail $x $T::ncon_y }
hu::cut pdc 1.855 $T::pcon_y
hu::to_rail 1.855 $T::pcon_y
# X: nfet drain up on li1 between the A and N pads, along the channel at
# y 1.58 to the pfet drain contact (placed low so q passes above it)
hu::dcon n 1.315 $T::ncon_y
hu::li 1.23 0.38 1.40 1.665
hu::cut pdc 0.775 1.58
hu::li 0.61 1.495 1.40 1.665
# q: the two pfet contacts either side of X, joined along the contact row
hu::cut pdc 0.29 $T::pcon_y
hu::cut pdc 1.315 $T::pcon_y
hu::li 0.125 1.875 1.48 2.125
# n1: NOR output (pfet end contact, channel, N pad) and its nfet drain on met1
hu::dcon p 2.88 $T::pcon_y
hu::li 2.795 1.495 2.965 2.0
hu::li 1.57 1.495 2.965 1.665
hu::dcon n 2.395 $T::ncon_y
hu::li 2.31 0.38 2.48 0.685
hu::via1 2.395 0.60
hu::m1 1.655 $gy 1.655 0.60
hu::m1 1.655 0.60 2.395 0.60
# A pads joined on met1 at y 1.45, B pads at y 1.85
hu::m1 0.975 $gy 0.975 1.45
hu::m1 2.195 $gy 2.195 1.45
hu::m1 0.975 1.45 2.195 1.45
hu::m1 0.435 $gy 0.435 1.85
hu::m1 2.735 $gy 2.735 1.85
hu::m1 0.435 1.85 2.735 1.85
hu::pin B input 0.35 1.12 0.52 1.325
hu::pin A input 2.11 1.12 2.28 1.325
hu::pin X output 0.86 1.495 1.23 1.665
hu::finish
