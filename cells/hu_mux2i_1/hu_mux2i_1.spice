* hu_mux2i_1 schematic, written by hand (not extracted). Y = !(S ? A1 : A0)
* Restoring inverting mux: two clocked-inverter stacks from the rails, S and
* its complement Sb (inverter inside) gating them; no pass gate.
.subckt hu_mux2i_1 A0 A1 S Y VPWR VGND VPB VNB
* select inverter
XNI Sb S VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XPI Sb S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
* A0 stack (on when S = 0): Sb nfet at Y, S pfet at VPWR
XNS0 Y Sb c VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNA0 c A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XPS0 a S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XPA0 Y A0 a VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
* A1 stack (on when S = 1): A1 nfet at Y, Sb pfet at Y
XNA1 Y A1 d VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNS1 d S VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XPS1 Y Sb b VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XPA1 b A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
.ends
