* hu_a22oi_1 schematic, written by hand (not extracted). Y = !((A1 & A2) | (B1 & B2))
* nfets: two series stacks (A1 and B1 at the output side); pfets: (A1 || A2) from VPWR
* to m, in series with (B1 || B2) from m to Y. Template's widest single fingers.
.subckt hu_a22oi_1 A1 A2 B1 B2 Y VPWR VGND VPB VNB
XPA1 m A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XPA2 m A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XPB1 Y B1 m VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XPB2 Y B2 m VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XNA1 Y A1 na VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNA2 na A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNB1 Y B1 nb VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNB2 nb B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
