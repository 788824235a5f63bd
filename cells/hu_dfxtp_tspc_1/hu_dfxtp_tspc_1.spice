* hu_dfxtp_tspc_1 schematic, written by hand (not extracted). Q <= D at CLK rising.
* True single-phase clock (TSPC) flip-flop, document section 2.2.2 / figure 7:
*   stage 1 (p-latch, transparent while CLK = 0): X = !D
*   stage 2 (precharged while CLK = 0, evaluates at CLK = 1): Y = !X
*   stage 3 (n-latch, transparent while CLK = 1): QB = !Y, held while CLK = 0
*   output inverter Q = !QB (static drive, isolates the dynamic QB node)
.subckt hu_dfxtp_tspc_1 CLK D Q VPWR VGND VPB VNB
* stage 1: VPWR - CLK - n1 - D - X ; X - D - VGND
XP2 N1 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP1 X D N1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 X D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* stage 2: VPWR - CLK - Y ; Y - X - n2 - CLK - VGND
XP3 Y CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN2 Y X N2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 N2 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* stage 3: VPWR - Y - QB ; QB - Y - n3 - CLK - VGND
XP4 QB Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN5 QB Y N3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 N3 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output inverter
XPQ Q QB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNQ Q QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
