* hu_inv_4 schematic, written by hand (not extracted). Y = !A
* Four fingers per device, each the template's widest single finger.
.subckt hu_inv_4 A Y VPWR VGND VPB VNB
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XMP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XMP3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XMP4 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN4 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
