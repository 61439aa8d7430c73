* utfa_ha_1: half adder, SUM = A xor B, COUT = A and B. Schematic written apart from the layout.
* MAJB = nand2(A,B); COUT = inv(MAJB); SUMB = oai21(A, B, MAJB) = !((A|B) & MAJB); SUM = inv(SUMB).
* Bottom row holds the nand2 and the COUT inverter, the top row the oai21 and the SUM inverter.
.SUBCKT utfa_ha_1 A B COUT SUM VGND VNB VPB VPWR
*.PININFO A:I B:I COUT:O SUM:O VGND:B VNB:B VPB:B VPWR:B
* nand2 -> MAJB
XMN0 MAJB A N1 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN1 N1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMP0 MAJB A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15
XMP1 MAJB B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15
* COUT inverter
XMN2 COUT MAJB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 COUT MAJB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.85 l=0.15
* oai21 -> SUMB: pull-down (A | B) in series with MAJB; pull-up A-B series beside MAJB
XMN3 SUMB A M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 SUMB B M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 M MAJB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 P A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMP4 SUMB B P VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMP5 SUMB MAJB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
* SUM inverter
XMN6 SUM SUMB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 SUM SUMB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.85 l=0.15
.ENDS utfa_ha_1
