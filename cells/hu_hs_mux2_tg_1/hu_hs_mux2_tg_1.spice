* hu_hs_mux2_tg_1 schematic, written by hand (not extracted). X = S ? A1 : A0
* CCS_MUX role, the speed variant of hu_mux2_tg_1: pfet_01v8 (no hvtp over it), every device 0.42 um.
* The output X is the raw transmission-gate node (non-restoring).
.subckt hu_hs_mux2_tg_1 A0 A1 S X VPWR VGND VPB VNB
* select inverter SB = !S
XMPI SB S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNI SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* TG0 passes A0 while S = 0
XMN0 A0 SB X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 A0 S X VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* TG1 passes A1 while S = 1
XMN1 A1 S X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 A1 SB X VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
