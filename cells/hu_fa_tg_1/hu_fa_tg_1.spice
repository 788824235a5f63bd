* hu_fa_tg_1 schematic, written by hand (not extracted): 20-transistor
* transmission-gate full adder (full_adder_layout_018 V.B).
*   An = !A, Bn = !B, X = A ? Bn : B (= A xor B), Xn = !X, Cn = !CIN
*   SUM = X ? Cn : CIN, COUT = X ? CIN : A  (both TG nodes, non-restoring)
.subckt hu_fa_tg_1 A B CIN SUM COUT VPWR VGND VPB VNB
* inverters
XPA An A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XNA An A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPB Bn B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XNB Bn B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPX Xn X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XNX Xn X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPC Cn CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XNC Cn CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* X = A xor B: passes B when A = 0, Bn when A = 1
XN1 X A Bn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 X An Bn VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XN2 X An B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 X A B VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
* SUM: passes CIN when X = 0, Cn when X = 1
XN3 SUM Xn CIN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 SUM X CIN VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XN4 SUM X Cn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP4 SUM Xn Cn VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
* COUT: passes A when X = 0, CIN when X = 1
XN5 COUT Xn A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP5 COUT X A VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XN6 COUT X CIN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP6 COUT Xn CIN VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
.ends
