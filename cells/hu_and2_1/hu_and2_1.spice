* hu_and2_1 schematic, written by hand (not extracted). X = A & B
* NAND2 (nfets in series: A next to nd, B next to ground; pfets in parallel)
* driving a two-finger output inverter.
.subckt hu_and2_1 A B X VPWR VGND VPB VNB
XPA nd A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XPB nd B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XNA nd A n1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XPI1 X nd VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XPI2 X nd VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XNI1 X nd VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNI2 X nd VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
