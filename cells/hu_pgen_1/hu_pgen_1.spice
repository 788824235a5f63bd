* hu_pgen_1 schematic, written by hand (not extracted). A pulse on P at each CLK rise.
* Three slow inverters (L = 0.25) make DLB = !CLK, late; PB = NAND(DLB, CLK) and
* P = !PB is high from CLK's rise until DLB falls: the pulse is the chain's delay.
.subckt hu_pgen_1 CLK P VPWR VGND VPB VNB
XMP1 D1 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25
XMN1 D1 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XMP2 D2 D1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25
XMN2 D2 D1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XMP3 DLB D2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25
XMN3 DLB D2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
* NAND2: nfets in series VGND - DLB - NM - CLK - PB, pfets in parallel
XMNA NM DLB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB PB CLK NM VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA PB DLB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPB PB CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter: drives the latch's GATE
XMPO P PB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XMNO P PB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
