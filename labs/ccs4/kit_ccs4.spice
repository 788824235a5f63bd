* kit_ccs4: the hu_ccs4 architecture (ccs_tg_adder_4bit section 2.3, figures 8
* and 11) built by hand from sky130_fd_sc_hd cells, for the kit comparison of
* lab ccs4. Same pins and the same 23 instances as cells/hu_ccs4/hu_ccs4.spice:
*   and2_1 x4 (G_i), or2_1 x4 (P_i), mux2_1 x6 (CLA muxes), mux2_1 x4 (CCS
*   muxes, select CIN through buf_2), xor3_1 x4 (sums).
* The kit cells are NOT copied here: the bench includes
* $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice by path at
* run time. That netlist is a schematic: no wiring and no layout parasitics.
* Bodies on the rails (VNB = VGND, VPB = VPWR), as in hu_ccs4 whose taps tie them.
* Kit port order: and2/or2 A B VGND VNB VPB VPWR X; mux2 A0 A1 S VGND VNB VPB VPWR X
* (X = S ? A1 : A0); xor3 A B C VGND VNB VPB VPWR X; buf A VGND VNB VPB VPWR X.
.subckt kit_ccs4 A0 A1 A2 A3 B0 B1 B2 B3 CIN S0 S1 S2 S3 COUT VPWR VGND
XBUF   CIN        VGND VGND VPWR VPWR CINB  sky130_fd_sc_hd__buf_2
* bit 0
XG0    A0 B0      VGND VGND VPWR VPWR G0    sky130_fd_sc_hd__and2_1
XP0    A0 B0      VGND VGND VPWR VPWR P0    sky130_fd_sc_hd__or2_1
XCCS0  G0 P0 CINB VGND VGND VPWR VPWR C0    sky130_fd_sc_hd__mux2_1
XSUM0  A0 B0 CIN  VGND VGND VPWR VPWR S0    sky130_fd_sc_hd__xor3_1
* bit 1
XG1    A1 B1      VGND VGND VPWR VPWR G1    sky130_fd_sc_hd__and2_1
XP1    A1 B1      VGND VGND VPWR VPWR P1    sky130_fd_sc_hd__or2_1
XCLA01 G1 P1 G0   VGND VGND VPWR VPWR C01   sky130_fd_sc_hd__mux2_1
XCLA11 G1 P1 P0   VGND VGND VPWR VPWR C11   sky130_fd_sc_hd__mux2_1
XCCS1  C01 C11 CINB VGND VGND VPWR VPWR C1  sky130_fd_sc_hd__mux2_1
XSUM1  A1 B1 C0   VGND VGND VPWR VPWR S1    sky130_fd_sc_hd__xor3_1
* bit 2
XG2    A2 B2      VGND VGND VPWR VPWR G2    sky130_fd_sc_hd__and2_1
XP2    A2 B2      VGND VGND VPWR VPWR P2    sky130_fd_sc_hd__or2_1
XCLA02 G2 P2 C01  VGND VGND VPWR VPWR C02   sky130_fd_sc_hd__mux2_1
XCLA12 G2 P2 C11  VGND VGND VPWR VPWR C12   sky130_fd_sc_hd__mux2_1
XCCS2  C02 C12 CINB VGND VGND VPWR VPWR C2  sky130_fd_sc_hd__mux2_1
XSUM2  A2 B2 C1   VGND VGND VPWR VPWR S2    sky130_fd_sc_hd__xor3_1
* bit 3
XG3    A3 B3      VGND VGND VPWR VPWR G3    sky130_fd_sc_hd__and2_1
XP3    A3 B3      VGND VGND VPWR VPWR P3    sky130_fd_sc_hd__or2_1
XCLA03 G3 P3 C02  VGND VGND VPWR VPWR C03   sky130_fd_sc_hd__mux2_1
XCLA13 G3 P3 C12  VGND VGND VPWR VPWR C13   sky130_fd_sc_hd__mux2_1
XCCS3  C03 C13 CINB VGND VGND VPWR VPWR COUT sky130_fd_sc_hd__mux2_1
XSUM3  A3 B3 C2   VGND VGND VPWR VPWR S3    sky130_fd_sc_hd__xor3_1
.ends
