* hu_inv_8 schematic, written by hand (not extracted). Y = !A
* Eight fingers per device, each the template's widest single finger.
.subckt hu_inv_8 A Y VPWR VGND VPB VNB
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XP3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XP4 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XP5 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XP6 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XP7 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XP8 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XN3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XN4 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XN5 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XN6 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XN7 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XN8 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
