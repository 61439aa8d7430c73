* utfa_cmp42_1: 4:2 compressor, X1+X2+X3+X4+CIN = SUM + 2 (CARRY + COUT), 56T. Schematic written apart from
* the layout. Widths (issue 13): n 0.42, p 0.5 in the stages; COUT and CARRY inverters n 0.45, p 0.65.
* Topology: two 28T mirror full-adder stages in a chain (the textbook 4:2).
*   Stage 1: A=X1 B=X2 C=X3 -> COUT = maj(X1,X2,X3) (independent of CIN, so a column's COUT feeds
*            the next column's CIN without a ripple) and S1 = X1^X2^X3.
*   Stage 2: A=X4 B=CIN C=S1 -> CARRY = maj(X4,CIN,S1), SUM = S1^X4^CIN.
* Why: every node is driven by a static complementary stage and every output by an inverter, so the
* cell keeps full swing and its delay at every corner (a dense tree chains compressors through long
* wires); the mirror stage is the library's fastest full adder (0.79 x fa_1 to SUM), and S1 enters
* stage 2 on its C input, the gate nearest the output in both stacks (the fastest arc). The layout
* is two mirror stages side by side; S1 crosses on li1 from stage 1's SUM to stage 2's C column.
* Series orders follow the mirror stage: COUTB-B-A-VGND and SUMB-A-B-C-VGND (p the same to VPWR).
.SUBCKT utfa_cmp42_1 X1 X2 X3 X4 CIN SUM CARRY COUT VGND VNB VPB VPWR
*.PININFO X1:I X2:I X3:I X4:I CIN:I SUM:O CARRY:O COUT:O VGND:B VNB:B VPB:B VPWR:B
* ---- stage 1 (A=X1 B=X2 C=X3): carry stage, n
XMN0 X_1 X2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN1 X_1 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 COUTB X3 X_1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 COUTB X2 S_1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 S_1 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* stage 1 carry stage, p (mirror)
XMP0 XP_1 X2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMP1 XP_1 X1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMP2 COUTB X3 XP_1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMP3 COUTB X2 SP_1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMP4 SP_1 X1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
* stage 1 COUT inverter
XMN5 COUT COUTB VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XMP5 COUT COUTB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
* stage 1 sum stage, n
XMN6 Z_1 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN7 Z_1 X2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN8 Z_1 X3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN9 S1B COUTB Z_1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN10 S1B X1 S1_1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN11 S1_1 X2 S2_1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN12 S2_1 X3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* stage 1 sum stage, p (mirror)
XMP6 ZP_1 X1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMP7 ZP_1 X2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMP8 ZP_1 X3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMP9 S1B COUTB ZP_1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMP10 S1B X1 S1P_1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMP11 S1P_1 X2 S2P_1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMP12 S2P_1 X3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
* stage 1 S1 inverter (drives stage 2's C gates)
XMN13 S1 S1B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP13 S1 S1B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.72 l=0.15
* ---- stage 2 (A=X4 B=CIN C=S1): carry stage, n
XMN14 X_2 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN15 X_2 X4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN16 CARRYB S1 X_2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN17 CARRYB CIN S_2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN18 S_2 X4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* stage 2 carry stage, p (mirror)
XMP14 XP_2 CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMP15 XP_2 X4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMP16 CARRYB S1 XP_2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMP17 CARRYB CIN SP_2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMP18 SP_2 X4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
* stage 2 CARRY inverter
XMN19 CARRY CARRYB VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XMP19 CARRY CARRYB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
* stage 2 sum stage, n
XMN20 Z_2 X4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN21 Z_2 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN22 Z_2 S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN23 SUMB CARRYB Z_2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN24 SUMB X4 S1_2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN25 S1_2 CIN S2_2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN26 S2_2 S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* stage 2 sum stage, p (mirror)
XMP20 ZP_2 X4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMP21 ZP_2 CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMP22 ZP_2 S1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMP23 SUMB CARRYB ZP_2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMP24 SUMB X4 S1P_2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMP25 S1P_2 CIN S2P_2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMP26 S2P_2 S1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
* stage 2 SUM inverter
XMN27 SUM SUMB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP27 SUM SUMB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.72 l=0.15
.ENDS utfa_cmp42_1
