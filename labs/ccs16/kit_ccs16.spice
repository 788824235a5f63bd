* kit_ccs16: the 16-bit adder of kit cells for the comparison of lab ccs16: four
* kit_ccs4 slices (labs/ccs4/kit_ccs4.spice, sky130_fd_sc_hd cells in the
* hu_ccs4 architecture) chained as cells/hu_ccs16/hu_ccs16.spice chains hu_ccs4.
* The bench finds kit_ccs4 in labs/ccs4/ and the kit's cell library by path
* (lib/check/slice.tcl slice_includes): nothing of the kit is copied here.
* kit_ccs4 pins: A0 A1 A2 A3 B0 B1 B2 B3 CIN S0 S1 S2 S3 COUT VPWR VGND
.subckt kit_ccs16 A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15
+ B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 CIN
+ S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 COUT VPWR VGND
XS0 A0  A1  A2  A3  B0  B1  B2  B3  CIN S0  S1  S2  S3  C3   VPWR VGND kit_ccs4
XS1 A4  A5  A6  A7  B4  B5  B6  B7  C3  S4  S5  S6  S7  C7   VPWR VGND kit_ccs4
XS2 A8  A9  A10 A11 B8  B9  B10 B11 C7  S8  S9  S10 S11 C11  VPWR VGND kit_ccs4
XS3 A12 A13 A14 A15 B12 B13 B14 B15 C11 S12 S13 S14 S15 COUT VPWR VGND kit_ccs4
.ends
