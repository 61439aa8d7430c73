* utfa_fa_hyba_1: hybrid full adder, 10T sum + modified-Shannon 2T carry (12-device core) plus four
* restoring inverters. SUM = A xor B xor CIN, COUT = maj(A,B,CIN). Schematic written
* apart from the layout.
* H = A xor B from a 4-device double-pass XOR (full swing, needs BB = !B); HB = !H.
* Carry: N0 = H ? CIN : A (two lvt nMOS); COUTB = inv(N0), COUT = inv(COUTB): two inverters, since
* a 2-device mux of true signals gives the carry's own polarity.
* Sum: where H = 1, COUT = CIN, so SUM = !CIN = COUTB; where H = 0, SUM = CIN:
* N1 = H ? COUTB : CIN (two lvt nMOS); SUMB = inv(N1), SUM = inv(SUMB).
* N0 and N1 come up to VDD - Vt (nMOS pass): their inverters are skewed (wide n, narrow hvt p) so
* they switch low on the degraded level, where the hvt p barely conducts.
.SUBCKT utfa_fa_hyba_1 A B CIN COUT SUM VGND VNB VPB VPWR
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
* core: modified-Shannon carry, N0 = H ? CIN : A
XMN4 N0 H CIN VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN5 N0 HB A VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* core: sum mux, N1 = H ? COUTB : CIN
XMN6 N1 H COUTB VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN7 N1 HB CIN VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* restoring inverters of COUT: N0 -> COUTB (skewed) -> COUT
XMN8 COUTB N0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP8 COUTB N0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN9 COUT COUTB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP9 COUT COUTB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
* restoring inverters of SUM: N1 -> SUMB (skewed) -> SUM
XMN10 SUMB N1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP10 SUMB N1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN11 SUM SUMB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP11 SUM SUMB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
.ENDS utfa_fa_hyba_1
