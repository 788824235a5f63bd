* hu_nor2_1 schematic, written by hand (not extracted). Y = !(A | B)
* Pull-down: A and B nfets in parallel. Pull-up: two series stacks VPWR-A-B-Y
* in parallel (each pfet 0.78, i.e. 1.56 per input as the document doubles it).
.subckt hu_nor2_1 A B Y VPWR VGND VPB VNB
XP1 m1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XP2 Y B m1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XP3 m2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XP4 Y B m2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
