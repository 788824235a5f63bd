* hu_nor3_1 schematic, written by hand (not extracted). Y = !(A | B | C)
* pfets in series: A next to the output, C next to VPWR; nfets in parallel.
.subckt hu_nor3_1 A B C Y VPWR VGND VPB VNB
XPC p1 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XPB p2 B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XPA Y A p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNC Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
