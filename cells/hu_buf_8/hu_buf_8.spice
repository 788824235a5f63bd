* hu_buf_8 schematic, written by hand (not extracted). X = A
* Stage 1 two fingers, stage 2 eight, each the template's widest single finger.
.subckt hu_buf_8 A X VPWR VGND VPB VNB
XMP11 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XMN11 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP12 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XMN12 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP21 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XMN21 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP22 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XMN22 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP23 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XMN23 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP24 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XMN24 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP25 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XMN25 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP26 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XMN26 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP27 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XMN27 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP28 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XMN28 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
