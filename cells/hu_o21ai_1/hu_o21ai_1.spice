* hu_o21ai_1 schematic, written by hand (not extracted). Y = !((A1 | A2) & B1)
* pull-down: A1 || A2 from VGND to q, then B1 from q to Y;
* pull-up: A1-A2 series (A1 at the output) in parallel with B1.
.subckt hu_o21ai_1 A1 A2 B1 Y VPWR VGND VPB VNB
XNA1 q A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNA2 q A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNB1 Y B1 q VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XPA1 Y A1 m VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XPA2 m A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XPB1 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
.ends
