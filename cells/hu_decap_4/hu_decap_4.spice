* hu_decap_4 schematic, written by hand (not extracted): MOS capacitance between the
* rails, no logic (lib/magic/draw.tcl, hu::decap 4: 4 sites, 0.46 um each). Each device's
* drain and source are its one diffusion, on one rail; its gate is on the other rail.
.subckt hu_decap_4 VPWR VGND VPB VNB
* pfet gated by VGND: the template's widest pfet finger, its gate the cell's width less 0.80
XMP VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=1.04
* nfet gated by VPWR: the widest nfet finger, its gate the cell's width less 1.40 (the
* gate contact at its left end, the diffusion contact at its right)
XMN VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.44
.ends
