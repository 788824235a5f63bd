* hu_and3_1 schematic, written by hand (not extracted). X = A & B & C
* NAND3 (nfets in series: A next to nd, C next to ground; pfets in parallel)
* driving an output inverter.
.subckt hu_and3_1 A B C X VPWR VGND VPB VNB
XPA nd A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XPB nd B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XPC nd C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XNA nd A n1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNB n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNC n2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XPI X nd VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XNI X nd VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
