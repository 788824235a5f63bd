* hu_inv_2 schematic, written by hand (not extracted). Y = !A
* Two fingers per device, each the template's widest single finger.
.subckt hu_inv_2 A Y VPWR VGND VPB VNB
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XMP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
