* hu_pgen_1 schematic, written by hand (not extracted). A pulse on P at each CLK rise.
* CKB = !CLK; three slow inverters (L = 0.25) delay it into DL (= CLK, late);
* P = NOR(DL, CKB) is high from CLK's rise until DL catches up: the pulse width
* is the chain's delay.
.subckt hu_pgen_1 CLK P VPWR VGND VPB VNB
XMPA CKB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNA CKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 D1 CKB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25
XMN1 D1 CKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XMP2 D2 D1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25
XMN2 D2 D1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XMP3 DL D2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25
XMN3 DL D2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
* NOR2: pull-ups in series VPWR - DL - PM - CKB - P, pull-downs in parallel
XMPN1 PM DL VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPN2 P CKB PM VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNN1 P DL VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNN2 P CKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
