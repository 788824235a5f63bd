* hu_nand2_1 schematic, written by hand (not extracted). Y = !(A & B)
* nfets in series: A next to the output, B next to ground; pfets in parallel.
.subckt hu_nand2_1 A B Y VPWR VGND VPB VNB
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XNA Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNB n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
