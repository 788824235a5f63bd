* hu_ccs16 schematic, written by hand from ccs_tg_adder_4bit section 4.7 and
* figure 9 (the 16-bit CCS adder), not extracted: four 4-bit CCS slices
* (cells/hu_ccs4/hu_ccs4.spice) chained, each slice's COUT the next one's CIN:
*   {COUT, S15..S0} = A15..A0 + B15..B0 + CIN
* Slice s adds bits 4s..4s+3; its carry in is C4s-1 (CIN for slice 0), its carry
* out the next slice's carry in (C3, C7, C11) or COUT. The slices carry their own
* tap cells, so the adder has the slices' two supply pins only.
* hu_ccs4 pins: A0 A1 A2 A3 B0 B1 B2 B3 CIN S0 S1 S2 S3 COUT VPWR VGND
.subckt hu_ccs16 A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15
+ B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 CIN
+ S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 COUT VPWR VGND
XS0 A0  A1  A2  A3  B0  B1  B2  B3  CIN S0  S1  S2  S3  C3   VPWR VGND hu_ccs4
XS1 A4  A5  A6  A7  B4  B5  B6  B7  C3  S4  S5  S6  S7  C7   VPWR VGND hu_ccs4
XS2 A8  A9  A10 A11 B8  B9  B10 B11 C7  S8  S9  S10 S11 C11  VPWR VGND hu_ccs4
XS3 A12 A13 A14 A15 B12 B13 B14 B15 C11 S12 S13 S14 S15 COUT VPWR VGND hu_ccs4
.ends
