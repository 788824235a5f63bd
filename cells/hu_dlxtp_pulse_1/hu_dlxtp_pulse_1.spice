* hu_dlxtp_pulse_1 schematic, written by hand (not extracted). Q = D while GATE = 1.
* The pulsed latch: D enters through a transmission gate (on while GATE = 1) onto
* the storage node X; two inverters make XB and Q; a second transmission gate
* (on while GATE = 0) closes the loop from Q back to X. No fight while writing.
.subckt hu_dlxtp_pulse_1 D GATE Q VPWR VGND VPB VNB
* gate inverter GN = !GATE
XMPG GN GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNG GN GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* input TG: D -> X while GATE = 1
XMNI D GATE X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPI D GN X VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* X -> XB
XMPX XB X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNX XB X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* XB -> Q (the output driver)
XMPQ Q XB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNQ Q XB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* feedback TG: Q -> X while GATE = 0
XMNF Q GN X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPF Q GATE X VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
