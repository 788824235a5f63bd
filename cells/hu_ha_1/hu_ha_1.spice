* hu_ha_1 schematic, written by hand (not extracted). COUT = A & B, SUM = A ^ B
* The kit's structure: n2 = NAND(A,B); Y = OAI21(A, B, n2) = !(A ^ B);
* SUM = !Y and COUT = !n2 through output inverters (14 devices).
.subckt hu_ha_1 A B COUT SUM VPWR VGND VPB VNB
* NAND2 -> n2: A at ground, B at n2
XNA1 p1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNB1 n2 B p1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XPA1 n2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XPB1 n2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
* OAI21 -> Y = !(A ^ B): pull-up n2 || (A series B), pull-down n2 series (A || B)
XPN Y n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XPA2 Y A m VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XPB2 m B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XNN q n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNA2 Y A q VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNB2 Y B q VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
* output inverters
XNS SUM Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XPS SUM Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XNC COUT n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XPC COUT n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
.ends
