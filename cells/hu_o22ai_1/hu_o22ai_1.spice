* hu_o22ai_1 schematic, written by hand (not extracted). Y = !((A1 | A2) & (B1 | B2))
* nfets: (A1 || A2) from VGND to m, in series with (B1 || B2) from m to Y; pfets: two
* series stacks (A1 and B1 at the output side). Template's widest single fingers.
.subckt hu_o22ai_1 A1 A2 B1 B2 Y VPWR VGND VPB VNB
XNA1 m A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNA2 m A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNB1 Y B1 m VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNB2 Y B2 m VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XPA1 Y A1 pa VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XPA2 pa A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XPB1 Y B1 pb VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XPB2 pb B2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
.ends
