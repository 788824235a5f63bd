* hu_hs_inv_1 schematic, written by hand (not extracted). Y = !A
* the speed variant of hu_inv_1: pfet_01v8 (no hvtp over it)
.subckt hu_hs_inv_1 A Y VPWR VGND VPB VNB
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
