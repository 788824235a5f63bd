* hu_dfrtp_tspc_1 schematic, written by hand (not extracted). Q <= D at CLK rising,
* Q = 0 while RESET_B = 0. The TSPC flip-flop of hu_dfxtp_tspc_1 (document section
* 2.2.2 / figure 7) with three reset devices, all on RESET_B itself (no inverter):
*   PR1 pulls X high and NR1 opens X's pull-down: with X = 1 stage 2 discharges Y
*   whenever CLK is high, so QB is pulled high by P4 and stays there after RESET_B
*   rises, even in the middle of a high clock phase;
*   PR2 pulls QB high while CLK is low (stage 3 is then cut off from the clock).
.subckt hu_dfrtp_tspc_1 CLK D RESET_B Q VPWR VGND VPB VNB
* stage 1: VPWR - CLK - n1 - D - X ; X - RESET_B - nr - D - VGND ; reset pull-up
XP2 N1 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP1 X D N1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPR1 X RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNR1 X RESET_B NR VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 NR D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* stage 2: VPWR - CLK - Y ; Y - X - n2 - CLK - VGND
XP3 Y CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN2 Y X N2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 N2 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* stage 3: VPWR - Y - QB ; QB - CLK - n3 - Y - VGND ; reset pull-up
XP4 QB Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN4 QB CLK N3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 N3 Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPR2 QB RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter
XPQ Q QB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNQ Q QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
