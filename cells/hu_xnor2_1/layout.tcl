# hu_xnor2_1: Y = !(A ^ B) as !((A|B) & n2), n2 = !(A&B): NAND2 into OAI21,
# 10 devices, the dual of hu_xor2_1 (Wn 0.52, Wp 0.78, one finger each).
# One unbroken strip per device row, gates B A N A B (N = gate n2):
#   nfet: q    | B | Y | A | q | N | VGND | A | p1 | B | n2
#   pfet: VPWR | B | m | A | Y | N | VPWR | A | n2 | B | VPWR
# Poly pitch 0.54 as in hu_xor2_1: one gate contact per column in the single
# contact row. The pads sit right of their columns (B left) so that Y climbs
# on li1 between the B and A pads; q joins its two nfet contacts over Y on met1.
hu::begin hu_xnor2_1
set gy $T::gcon_y
set gates {0.43 0.97 1.51 2.05 2.59}
hu::fets n 0.165 3.005 0.52 $gates
hu::fets p 0.165 3.005 0.78 $gates
foreach g $gates { hu::gate $g }
# gate contacts: B, A, N, A, B (x of each cut)
foreach x {0.435 1.115 1.655 2.195 2.735} { hu::pcon $x $gy; hu::via1 $x $gy }
hu::li 0.35 0.87 0.52 1.325                 ;# B (left pad, the pin)
hu::li 1.03 0.87 1.20 1.20                  ;# A (left pad)
hu::li 1.57 0.87 1.74 1.665                 ;# N, up into the n2 channel
hu::li 2.11 0.87 2.28 1.325                 ;# A (right pad, the pin)
hu::li 2.65 0.87 2.82 1.20                  ;# B (right pad)
# rails: nfet VGND mid-strip, pfet VPWR at both ends and mid-strip
hu::cut ndc 1.855 $T::ncon_y
hu::to_rail 1.855 $T::ncon_y
foreach x {0.29 1.855 2.88} { hu::cut pdc $x $T::pcon_y; hu::to_rail $x $T::pcon_y }
# Vertical li1 strips hold their nfet cuts 0.08 above and below (li.5), so
# those cuts sit at y 0.42, clear of the rail's li1.
# Y: nfet drain straight up on li1 between the B and A pads, along the
# channel at y 1.58 to the pfet drain contact
hu::cut ndc 0.775 0.42
hu::li 0.69 0.255 0.86 1.665
hu::li 0.69 1.495 1.40 1.665
hu::dcon p 1.315 $T::pcon_y
hu::li 1.23 1.495 1.40 2.0
# q: the two nfet contacts either side of Y, joined on met1 at y 0.60
hu::cut ndc 0.29 0.42
hu::li 0.205 0.255 0.375 0.685
hu::cut ndc 1.315 0.42
hu::li 1.195 0.255 1.40 0.685
hu::via1 0.29 0.60
hu::via1 1.28 0.60
hu::m1 0.29 0.60 1.28 0.60
# n2: NAND output (pfet contact, channel, N pad) and its nfet end contact on met1
hu::dcon p 2.395 $T::pcon_y
hu::li 2.31 1.495 2.48 2.0
hu::li 1.57 1.495 2.48 1.665
hu::cut ndc 2.88 0.42
hu::li 2.795 0.255 2.965 0.685
hu::via1 2.88 0.60
hu::m1 1.655 $gy 1.655 0.60
hu::m1 1.655 0.60 2.88 0.60
# A pads joined on met1 at y 1.45, B pads at y 1.85
hu::m1 1.115 $gy 1.115 1.45
hu::m1 2.195 $gy 2.195 1.45
hu::m1 1.115 1.45 2.195 1.45
hu::m1 0.435 $gy 0.435 1.85
hu::m1 2.735 $gy 2.735 1.85
hu::m1 0.435 1.85 2.735 1.85
hu::pin B input 0.35 1.12 0.52 1.325
hu::pin A input 2.11 1.12 2.28 1.325
hu::pin Y output 0.69 0.60 0.86 0.87
hu::finish
