* hu_or3_1 schematic, written by hand (not extracted). X = A | B | C
* NOR3 (pfets in series: A next to nd, C next to VPWR; nfets in parallel)
* driving an output inverter.
.subckt hu_or3_1 A B C X VPWR VGND VPB VNB
XPC p1 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XPB p2 B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XPA nd A p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XNA nd A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNB nd B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNC nd C VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XPI X nd VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XNI X nd VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
