# hu_xor3_tg_1: X = A ^ B ^ C with transmission gates, 16 devices: every nfet at
# the SKY130 minimum 0.42 um, every pfet 0.78 um (document Table 3 "XOR (all
# transistors)": minimum n, Wp ~ 2 x Wn; 0.78 is the template's widest finger).
#   stage 1: P = A ? Bb : B   (TG pair selected by A/Ab, inverters A->Ab, B->Bb)
#   stage 2: X = C ? Pb : P   (TG pair selected by C/Cb, inverters C->Cb, P->Pb)
# Each stage is one diffusion island, left to right:
#   in | TG pair (split gates) | mid | TG pair | inb | inv(in) | VGND/VPWR | inv(sel) | selb
# The two TGs of a pair have crossed gates (the nfet of one and the pfet of the
# other share a gate net), so each gate is a separate poly stub with its own
# poly contact in the gap; the crossing is made in metal1 over the li1 straps.
# The shapes are hu::xor3_tg in lib/magic/draw.tcl, shared with the speed variant
# hu_hs_xor3_tg_1.

hu::begin hu_xor3_tg_1
hu::xor3_tg 0
hu::finish
