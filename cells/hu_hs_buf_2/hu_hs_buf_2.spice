* hu_hs_buf_2 schematic, written by hand (not extracted). X = A
* The speed variant of hu_buf_2: n1 = !A (one finger per device), X = !n1 (three
* fingers per device); pfet_01v8 fingers of 0.65 (no hvtp over them), nfets 0.52.
.subckt hu_hs_buf_2 A X VPWR VGND VPB VNB
XMP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMP3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMP4 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN3 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN4 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
