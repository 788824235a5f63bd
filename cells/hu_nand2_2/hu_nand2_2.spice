* hu_nand2_2 schematic, written by hand (not extracted). Y = !(A & B)
* Two fingers per input: two series nfet stacks (A next to the output, B next
* to ground) in parallel, four pfets in parallel.
.subckt hu_nand2_2 A B Y VPWR VGND VPB VNB
XPA1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XPA2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XPB1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XPB2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XNA1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNB1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNA2 Y A n2 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNB2 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
