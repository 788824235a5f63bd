* hu_or2_1 schematic, written by hand (not extracted). X = A | B
* NOR2 (parallel nfets, two series pfet stacks VPWR-A-B-n) into an inverter of
* two fingers per device.
.subckt hu_or2_1 A B X VPWR VGND VPB VNB
XP1 m1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XP2 n B m1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XP3 m2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XP4 n B m2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XNA n A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNB n B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XPO1 X n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XPO2 X n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XNO1 X n VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNO2 X n VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
