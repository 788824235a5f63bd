* hu_xnor2_1 schematic, written by hand (not extracted). Y = !(A ^ B)
* Y = !((A|B) & n2) with n2 = !(A&B): a NAND2 feeding an OAI21 (10 devices),
* the dual of hu_xor2_1. OAI pull-down: the n2 nfet at VGND, the parallel A/B
* nfets at the output.
.subckt hu_xnor2_1 A B Y VPWR VGND VPB VNB
* NAND2 -> n2: A at ground, B at n2
XNA1 p1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNB1 n2 B p1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XPA1 n2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XPB1 n2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
* OAI21 -> Y: pull-up n2 || (A series B), B at VPWR
XPN Y n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XPA2 Y A m VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XPB2 m B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XNN q n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNA2 Y A q VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNB2 Y B q VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
