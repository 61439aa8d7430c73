* utfa_ha_1: half adder, SUM = A xor B, COUT = A and B. Written by hand (not from layout).
* COUT = inv(nand2(A,B)); SUM = aoi21(A, B, nor2(A,B)): two stages to either output.
* Pull-up of the AOI: VPWR - X - P1 - (A || B) - SUM.
.SUBCKT utfa_ha_1 A B COUT SUM VGND VNB VPB VPWR
* nand2 -> MAJB
XMN0 MAJB A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 N1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 MAJB A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMP1 MAJB B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
* inverter -> COUT
XMN2 COUT MAJB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2 COUT MAJB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* nor2 -> X
XMN3 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 X B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 X A P2 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP4 P2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* aoi21 -> SUM = !(A&B | X)
XMN5 SUM A N3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN6 N3 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN7 SUM X VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP5 P1 X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP6 SUM A P1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP7 SUM B P1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ENDS utfa_ha_1
