* hu_ccs4 schematic, written by hand from ccs_tg_adder_4bit section 2.3 (figures 8 and 11),
* not extracted. One 4-bit transmission-gate conditional carry-select slice:
*   half adders  G_i = A_i & B_i (hu_and2_1), P_i = A_i | B_i (hu_or2_1)
*   CLA muxes    carries computed twice, once for CIN = 0 (C0_i) and once for CIN = 1 (C1_i):
*                C0_0 = G_0, C1_0 = P_0; Cx_i = Cx_{i-1} ? P_i : G_i (eq. 11-13), hu_mux2_tg_2 x 6
*   CCS muxes    C_i = CIN ? C1_i : C0_i, hu_mux2_tg_1 x 4, their selects driven by CINB
*   select buffer CINB = CIN through hu_buf_2 (sized for these four select loads)
*   sums         S_i = A_i ^ B_i ^ C_{i-1}, C_{-1} = CIN, hu_xor3_tg_1 x 4; COUT = C_3
* Power: the slice carries its own tap cells (hu_tap_1), which tie every n-well to
* VPWR and the p-well to VGND, so the cells' body pins VPB / VNB are VPWR / VGND
* here and the slice has two supply pins (as a tapped block: block/lvs.tcl ties
* them the same way). The 23 instances and their signal nets are unchanged.
.subckt hu_ccs4 A0 A1 A2 A3 B0 B1 B2 B3 CIN S0 S1 S2 S3 COUT VPWR VGND
XBUF   CIN  CINB                VPWR VGND VPWR VGND hu_buf_2
* bit 0
XG0    A0 B0 G0                 VPWR VGND VPWR VGND hu_and2_1
XP0    A0 B0 P0                 VPWR VGND VPWR VGND hu_or2_1
XCCS0  G0 P0 CINB C0            VPWR VGND VPWR VGND hu_mux2_tg_1
XSUM0  A0 B0 CIN S0             VPWR VGND VPWR VGND hu_xor3_tg_1
* bit 1
XG1    A1 B1 G1                 VPWR VGND VPWR VGND hu_and2_1
XP1    A1 B1 P1                 VPWR VGND VPWR VGND hu_or2_1
XCLA01 G1 P1 G0 C01             VPWR VGND VPWR VGND hu_mux2_tg_2
XCLA11 G1 P1 P0 C11             VPWR VGND VPWR VGND hu_mux2_tg_2
XCCS1  C01 C11 CINB C1          VPWR VGND VPWR VGND hu_mux2_tg_1
XSUM1  A1 B1 C0 S1              VPWR VGND VPWR VGND hu_xor3_tg_1
* bit 2
XG2    A2 B2 G2                 VPWR VGND VPWR VGND hu_and2_1
XP2    A2 B2 P2                 VPWR VGND VPWR VGND hu_or2_1
XCLA02 G2 P2 C01 C02            VPWR VGND VPWR VGND hu_mux2_tg_2
XCLA12 G2 P2 C11 C12            VPWR VGND VPWR VGND hu_mux2_tg_2
XCCS2  C02 C12 CINB C2          VPWR VGND VPWR VGND hu_mux2_tg_1
XSUM2  A2 B2 C1 S2              VPWR VGND VPWR VGND hu_xor3_tg_1
* bit 3
XG3    A3 B3 G3                 VPWR VGND VPWR VGND hu_and2_1
XP3    A3 B3 P3                 VPWR VGND VPWR VGND hu_or2_1
XCLA03 G3 P3 C02 C03            VPWR VGND VPWR VGND hu_mux2_tg_2
XCLA13 G3 P3 C12 C13            VPWR VGND VPWR VGND hu_mux2_tg_2
XCCS3  C03 C13 CINB COUT        VPWR VGND VPWR VGND hu_mux2_tg_1
XSUM3  A3 B3 C2 S3              VPWR VGND VPWR VGND hu_xor3_tg_1
.ends
