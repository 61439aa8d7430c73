* utfa_fa_mirror_1: 28T mirror full adder, SUM = A xor B xor CIN, COUT = maj(A,B,CIN). Schematic written apart
* from the layout. Widths (issue 13): n 0.42, p 0.5 in the stages; the COUT inverter n 0.45, p 0.65.
* Carry stage -> COUTB: (A||B) in series with CIN, beside the B-A series pair; the p network mirrors it.
* Sum stage -> SUMB: (A||B||CIN) in series with COUTB, beside the A-B-CIN series stack; mirrored p.
* COUT = inv(COUTB), SUM = inv(SUMB). Series orders follow the layout: COUTB-B-A-VGND and
* SUMB-A-B-CIN-VGND (same on the p side to VPWR).
.SUBCKT utfa_fa_mirror_1 A B CIN COUT SUM VGND VNB VPB VPWR
*.PININFO A:I B:I CIN:I COUT:O SUM:O VGND:B VNB:B VPB:B VPWR:B
* carry stage, n
XMN0 X B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 COUTB CIN X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 COUTB B S VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 S A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* carry stage, p (mirror)
XMP0 XP B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMP1 XP A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMP2 COUTB CIN XP VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMP3 COUTB B SP VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMP4 SP A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
* COUT inverter
XMN5 COUT COUTB VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XMP5 COUT COUTB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
* sum stage, n
XMN6 Z A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN7 Z B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN8 Z CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN9 SUMB COUTB Z VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN10 SUMB A S1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN11 S1 B S2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN12 S2 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* sum stage, p (mirror)
XMP6 ZP A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMP7 ZP B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMP8 ZP CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMP9 SUMB COUTB ZP VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMP10 SUMB A S1P VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMP11 S1P B S2P VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMP12 S2P CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
* SUM inverter
XMN13 SUM SUMB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP13 SUM SUMB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.72 l=0.15
.ENDS utfa_fa_mirror_1
