* hu_dfxtp_mstg_1 schematic, written by hand (not extracted). Q <= D on CLK rising.
* Static master-slave transmission-gate flip-flop, one clock inverter (CKN = !CLK):
* master transparent while CLK = 0 (D -> M), slave while CLK = 1 (MB -> S);
* each stage holds through an inverter and a feedback TG on the other phase.
.subckt hu_dfxtp_mstg_1 CLK D Q VPWR VGND VPB VNB
* clock inverter
XMPC CKN CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNC CKN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* master: TG D -> M (CLK = 0), M -> MB, MB -> MF, feedback TG MF -> M (CLK = 1)
XMN1 D CKN M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 D CLK M VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPM MB M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNM MB M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPMF MF MB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNMF MF MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 MF CLK M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 MF CKN M VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave: TG MB -> S (CLK = 1), S -> Q, Q -> SF, feedback TG SF -> S (CLK = 0)
XMN3 MB CLK S VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 MB CKN S VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPQ Q S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNQ Q S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPSF SF Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNSF SF Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 SF CKN S VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 SF CLK S VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
