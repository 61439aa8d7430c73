* utfa_fa_hybb_1: hybrid full adder, XOR/XNOR sum + Shannon (transmission-gate) carry (16-device
* core) plus three restoring inverters. SUM = A xor B xor CIN, COUT = maj(A,B,CIN). Schematic written
* apart from the layout.
* H = A xor B from a 4-device double-pass XOR (full swing, needs BB = !B); HB = !H.
* Sum: SUMB = CIN xnor H from the same double-pass structure (full swing); SUM = inv(SUMB).
* Carry: N0 = H ? CIN : A through two transmission gates (full swing); COUTB = inv(N0) and
* COUT = inv(COUTB): two inverters for the carry's polarity.
.SUBCKT utfa_fa_hybb_1 A B CIN COUT SUM VGND VNB VPB VPWR
*.PININFO A:I B:I CIN:I COUT:O SUM:O VGND:B VNB:B VPB:B VPWR:B
* core: BB = !B
XMN0 BB B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 BB B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* core: H = A xor B (B where A = 0, BB where A = 1; A where B = 0)
XMP1 H A B VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN1 H A BB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 H BB A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 H B A VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* core: HB = !H
XMN3 HB H VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 HB H VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* core: SUMB = CIN xnor H (HB where CIN = 0, H where CIN = 1; CIN where H = 1 or HB = 0)
XMP4 SUMB CIN HB VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN4 SUMB CIN H VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 SUMB H CIN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 SUMB HB CIN VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* core: Shannon carry, N0 = H ? CIN : A (two transmission gates)
XMN6 N0 H CIN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 N0 HB CIN VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN7 N0 HB A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 N0 H A VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* restoring inverters of COUT: N0 -> COUTB -> COUT
XMN8 COUTB N0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP8 COUTB N0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN9 COUT COUTB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP9 COUT COUTB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
* restoring inverter of SUM: SUMB -> SUM
XMN10 SUM SUMB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP10 SUM SUMB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
.ENDS utfa_fa_hybb_1
