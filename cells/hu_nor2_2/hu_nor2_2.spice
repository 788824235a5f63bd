* hu_nor2_2 schematic, written by hand (not extracted). Y = !(A | B)
* Two fingers per input: four nfets in parallel, two series pfet stacks
* (A next to the output, B next to VPWR) in parallel.
.subckt hu_nor2_2 A B Y VPWR VGND VPB VNB
XPB1 p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XPA1 Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XPB2 p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XPA2 Y A p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XNA1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNA2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNB1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNB2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
