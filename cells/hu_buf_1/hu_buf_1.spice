* hu_buf_1 schematic, written by hand (not extracted). X = A
* Two stages, one finger each at the template's widest single fingers.
.subckt hu_buf_1 A X VPWR VGND VPB VNB
XMP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XMN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
