* hu_buf_4 schematic, written by hand (not extracted). X = A
* Stage 1 one finger, stage 2 four fingers, each the template's widest single finger.
.subckt hu_buf_4 A X VPWR VGND VPB VNB
XMP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XMP3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XMP4 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XMP5 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XMN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN3 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN4 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN5 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
