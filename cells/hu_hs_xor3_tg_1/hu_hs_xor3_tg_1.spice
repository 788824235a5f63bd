* hu_hs_xor3_tg_1 schematic, written by hand (not extracted). X = A ^ B ^ C
* The speed variant of hu_xor3_tg_1: two TG XOR stages, nfets 0.42 um (minimum), pfet_01v8 0.65 um (no hvtp over them).
*   inverters: Ab = !A, Bb = !B, Cb = !C, Pb = !P
*   stage 1:   P = A ? Bb : B    stage 2: X = C ? Pb : P
.subckt hu_hs_xor3_tg_1 A B C X VPWR VGND VPB VNB
* inverters
XMPA Ab A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMNA Ab A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPB Bb B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMNB Bb B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPC Cb C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMNC Cb C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPP Pb P VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMNP Pb P VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* stage 1: B passes when A=0, Bb when A=1
XMN10 B Ab P VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP10 B A P VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMN11 Bb A P VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP11 Bb Ab P VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
* stage 2: P passes when C=0, Pb when C=1
XMN20 P Cb X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP20 P C X VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMN21 Pb C X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP21 Pb Cb X VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
.ends
