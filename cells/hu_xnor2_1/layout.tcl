# hu_xnor2_1: Y = !(A ^ B) as !((A|B) & n2), n2 = !(A&B): NAND2 into OAI21,
# 10 devices, the dual of hu_xor2_1 (Wn 0.52, Wp 0.78, one finger each).
# One unbroken strip per row, gates B A N A B (N = gate n2):
#   nfet: q    | B | Y | A | q | N | VGND | A | p1 | B | n2
#   pfet: VPWR | B | m | A | Y | N | VPWR | A | n2 | B | VPWR
# Poly pitch 0.54 as in hu_xor2_1: one gate contact per column in the single
# contact row. The pads sit right of their columns (B left) so that Y climbs
# on li1 between the B and A pads; q joins its two nfet contacts over Y on met1.
# The core is ::hu::xnor2_core (lib/magic/draw.tcl), shared with hu_ha_1.
hu::begin hu_xnor2_1
hu::xnor2_core 0 1.93
hu::pin B input 0.35 1.12 0.52 1.325
hu::pin A input 2.11 1.12 2.28 1.325
hu::pin Y output 0.69 0.60 0.86 0.87
# Y's li1 is boxed in by the B and A columns and q on met1: Y gets met1 of its own
# between them (0.14 from each), where the router lands a via from met2
hu::vias 0.775 1.53 li metal1 v
hu::rect metal1 0.645 1.29 0.905 1.72
hu::finish
