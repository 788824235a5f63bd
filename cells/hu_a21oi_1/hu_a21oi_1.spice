* hu_a21oi_1 schematic, written by hand (not extracted). Y = !((A1 & A2) | B1)
* pull-down: A1-A2 series (A1 at the output) in parallel with B1;
* pull-up: A1 || A2 from VPWR to q, then B1 from q to Y.
.subckt hu_a21oi_1 A1 A2 B1 Y VPWR VGND VPB VNB
XNA1 Y A1 m VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNA2 m A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNB1 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XPA1 q A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XPA2 q A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XPB1 Y B1 q VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
.ends
