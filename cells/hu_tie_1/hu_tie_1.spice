* hu_tie_1 schematic, written by hand (not extracted). HI = 1, LO = 0 through devices.
.subckt hu_tie_1 HI LO VPWR VGND VPB VNB
XMP HI LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
