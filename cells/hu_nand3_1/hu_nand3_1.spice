* hu_nand3_1 schematic, written by hand (not extracted). Y = !(A & B & C)
* nfets in series: A next to the output, C next to ground; pfets in parallel.
.subckt hu_nand3_1 A B C Y VPWR VGND VPB VNB
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XPC Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XNA Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNB n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNC n2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
