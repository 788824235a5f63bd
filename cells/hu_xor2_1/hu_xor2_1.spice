* hu_xor2_1 schematic, written by hand (not extracted). X = A ^ B
* X = !(A&B | n1) with n1 = !(A|B): a NOR2 feeding an AOI21 (10 devices).
* AOI pull-up: the n1 pfet at VPWR, the parallel A/B pfets at the output.
.subckt hu_xor2_1 A B X VPWR VGND VPB VNB
* NOR2 -> n1
XNA1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNB1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XPA1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XPB1 n1 B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
* AOI21 -> X: pull-down n1 || (A series B), B at ground
XNN X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNA2 X A m VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNB2 m B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XPN q n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XPA2 X A q VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XPB2 X B q VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
.ends
