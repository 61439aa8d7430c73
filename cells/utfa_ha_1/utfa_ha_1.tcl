# utfa_ha_1: half adder on the double-height template in 5 sites (2.30 um), painted by Magic Tcl.
# The kit ha_1's 14 devices: MAJB = nand2(A,B), COUT = inv(MAJB), SUMB = oai21(A,B,MAJB) =
# !((A|B)&MAJB), SUM = inv(SUMB) (the CDL beside this script lists them).
# Row split: the bottom row holds the nand2 and the COUT inverter, the top row the oai21 and the SUM
# inverter; each row is one n and one p diffusion strip on shared gate columns:
#   bottom n  MAJB | a | (N1) | b | VGND | majb | COUT
#          p  VPWR | a | MAJB | b | VPWR | majb | COUT
#   top    p  VPWR | a | (P) | b | SUMB | majb | VPWR | sumb | SUM
#          n  M | a | SUMB | b | M | majb | VGND | sumb | SUM               (gates in lower case)
# The a, b and majb gates are poly columns through both rows, so the rows meet in poly alone and no
# li1 crosses the VPWR rail. Series orders: nand2 MAJB-A-N1-B-VGND, oai21 pull-up VPWR-A-P-B-SUMB
# (N1 and P are shared diffusion without a contact). The oai21 pull-down puts A || B at SUMB and
# MAJB at VGND: that order chains it with the SUM inverter in one strip. The kit's order (MAJB at
# SUMB) needs a third n strip; the one split of it that fits 5 sites parts MAJB's device from the
# A || B pair, and their shared node would have to cross both p rows in li1: however the p devices
# are placed, the p rows leave no way across for it and for the output that then has to cross too.
# The order used costs M charging through A and B while MAJB is low (a slower SUMB rise).
# Width: four contacted gates at the 0.43 minimum pitch leave 0.045 um, spent widening one pitch
# per row to 0.475, the least that lets a strip change width between two gates (0.25 source/drain
# past the wide gate, poly.7; 0.075 to the narrow gate's poly, poly.4): majb->sumb in the top row
# (the oai21's n and p each have one width, the inverter its own), b->majb in the bottom row (the
# majb column jogs by 0.045 under the rail). The wider majb->sumb pitch also lets the sumb contact
# sit 0.055 left of its gate, 0.21 clear of the majb column and 0.17 from the SUM wall.
# Widths, chosen on the independent bench beside the extracted kit ha_1 (tt and ss; each output's
# worst delay <= 0.85 x ha_1's and the energy with the driver's <= ha_1's both bind): nand2 n 0.5,
# p 0.8 (it raises MAJB on both outputs' paths); COUT inverter n 0.42, p 0.85 and SUM inverter n
# 0.42, p 0.85 (their rise drives the load); oai21 n 0.42, p 0.5. The old cell's 0.65 / 1.0
# everywhere ran at 0.72-0.79 x ha_1's delay for 1.27 x its energy; these trade that speed for
# energy and keep about 3 % margin on both limits: oai21 p 0.45 would save 1.4 % more energy but
# take SUM to 0.86 x at ss; nand2 p 0.75 saves 1 % and leaves SUM at 0.84 x.
# M (two n drains with SUMB's contact between them) is joined on met1 over its band; the A pin
# sits in the top row's channel, B in the bottom row's, COUT and SUM on li1 walls at the right.
# Needs ::utfa_root (project) and ::utfa_out (output folder); see flow/paint.tcl.
source [file join $::utfa_root tech utfa_draw.tcl]
utfa::begin utfa_ha_1 5 [file join $::utfa_root spec utfa_spec.tcl]
set W $utfa::width
utfa::rails
utfa::shorthands

# ---- device widths (um); each strip steps once, where its pitch is widened for it
set w [dict create nn 0.5 np 0.8 cn 0.42 cp 0.85 on 0.42 op 0.5 sn 0.42 sp 0.85]
dict with w {}

# ---- bands (y, um): each strip from its rail-side edge towards the channel
set bn0 0.235; set bnA [expr {$bn0 + $nn}]; set bnC [expr {$bn0 + $cn}]
set bp1 2.485; set bpA [expr {$bp1 - $np}]; set bpC [expr {$bp1 - $cp}]
set tp0 2.955; set tpO [expr {$tp0 + $op}]; set tpS [expr {$tp0 + $sp}]
set tn1 5.205; set tnO [expr {$tn1 - $on}]; set tnS [expr {$tn1 - $sn}]

utfa::pwell -0.085 1.0
utfa::pwell 4.44 5.525

# ---- devices: one chain a row and band (tech/utfa_draw.tcl utfa::chain). Each strip steps its width
# once, and the chain widens that pitch to 0.475 (0.25 source/drain past the wider gate, poly.7;
# 0.075 to the other gate's poly, poly.4); the top row's n strip keeps the p strip's gate columns.
set x0 0.27
set bn [utfa::chain n $x0 [list $bn0 $bnC] [list MAJB [list a $bn0 $bnA] =N1 [list b $bn0 $bnA] VGND majb COUT]]
set bp [utfa::chain p $x0 [list $bpA $bp1] [list VPWR a MAJB b VPWR [list majb $bpC $bp1] COUT]]
set tp [utfa::chain p $x0 [list $tp0 $tpO] [list VPWR a =P b SUMB majb VPWR [list sumb $tp0 $tpS] SUM]]
set tn [utfa::chain n $x0 [list $tnO $tn1] [list M a SUMB b M majb VGND [list sumb $tnS $tn1] SUM] [utfa::chain_xs $tp gates]]
if {[utfa::chain_xs $bn gates] ne [utfa::chain_xs $bp gates]} { error "bottom row: n and p gate columns differ" }
lassign [utfa::chain_xs $bn gates] gA gB gMb
lassign [utfa::chain_xs $bn nodes] k0 k1 k2b k3b
lassign [utfa::chain_xs $tp gates] - - gMt gS
lassign [utfa::chain_xs $tp nodes] - - k2t k3t k4
set sxb [lindex [dict get $bp steps] 0]   ;# where each p strip changes width (for PSDM)
set sxt [lindex [dict get $tp steps] 0]

# ---- contact rows and levels (y, um)
set yB [expr {max($bnA, $bnC) + 0.19 + 0.085}]   ;# b and majb poly contacts, 0.19 over the n diff.
set bLo [expr {min($yB - 0.165, 0.765)}]         ;# B's pin: its contact and the 0.85, 1.19 tracks
set bHi [expr {max($yB + 0.165, 1.275)}]
set yS [expr {$bHi + 0.255}]                     ;# MAJB strap, 0.17 over B's pin
set yV [expr {$yS + 0.335}]                      ;# lowest bottom VPWR cut (li1 0.17 over the strap)
set yT [expr {max($tpO, $tpS) + 0.235 + 0.085}]  ;# a and sumb poly contacts (PSDM 0.11 clear)
set yC 4.93                                      ;# top row n contacts of M (and their mcons)
if {$yB + 0.085 + 0.235 > min($bpA, $bpC) || $yT + 0.085 + 0.19 > min($tnO, $tnS)} {
    error "widths leave no room for the poly contacts between the bands"
}

# A column of contact cuts of KIND at X from Y0 up, as many as fit below Y1 at pitch 0.34.
proc ha_cuts {kind x y0 y1} {
    for {set y $y0} {$y + 0.17 <= $y1 + 1e-6} {set y [expr {$y + 0.34}]} { utfa::cut $kind $x $y }
}

# ---- poly: a and b columns full height; majb full height, jogging 0.045 under the VPWR rail (0.475
# from b in the bottom row, 0.43 in the top); sumb in the top row only
foreach g [list $gA $gB] { utfa::poly $g 0.105 5.335 }
utfa::poly $gMb 0.105 2.795
utfa::poly $gMt 2.645 5.335
utfa::poly $gS [expr {$tp0 - 0.13}] 5.335
# poly contacts: b on its column and majb right of its column, side by side over the n band; a left
# of its column; sumb 0.21 clear of the majb column (its licon 0.055 left of the sumb gate's centre)
set xM [expr {$gMb + 0.19}]; set xSB [expr {$gS - 0.055}]
R poly [expr {$gB - 0.135}] [expr {$yB - 0.165}] [expr {$gB + 0.135}] [expr {$yB + 0.165}]
pcon $gB $yB 0 0
R poly [expr {$gMb - 0.075}] [expr {$yB - 0.165}] [expr {$xM + 0.135}] [expr {$yB + 0.165}]
pcon $xM $yB 0 0
R poly [expr {$k0 - 0.135}] [expr {$yT - 0.165}] [expr {$gA + 0.075}] [expr {$yT + 0.165}]
pcon $k0 $yT 0 0
R poly [expr {$xSB - 0.135}] [expr {$yT - 0.165}] [expr {$xSB + 0.135}] [expr {$yT + 0.165}]
pcon $xSB $yT 0 0

# ---- bottom row: n  MAJB | a | (N1) | b | VGND | majb | COUT
#                  p  VPWR | a | MAJB | b | VPWR | majb | COUT
ha_cuts ndiffc $k0 0.335 [expr {$bnA - 0.06}]                  ;# MAJB
ha_cuts ndiffc $k2b 0.295 0.465                                 ;# VGND (low: b's contact is above)
L $k2b 0.0 0.545
ha_cuts ndiffc $k3b 0.335 [expr {$bnC - 0.06}]                 ;# COUT
ha_cuts pdiffc $k0 [expr {max($bpA + 0.06, $yV)}] 2.425             ;# VPWR
L $k0 [expr {max($bpA + 0.06, $yV) - 0.08}] 2.72
ha_cuts pdiffc $k1 [expr {$bpA + 0.06}] 2.375                ;# MAJB (li1 0.17 off the VPWR strap)
ha_cuts pdiffc $k2b [expr {max($bpA + 0.06, $bpC + 0.06, $yV)}] 2.425 ;# VPWR
L $k2b [expr {max($bpA + 0.06, $bpC + 0.06, $yV) - 0.08}] 2.72
ha_cuts pdiffc $k3b [expr {max($bpC + 0.06, $yS + 0.335)}] 2.375 ;# COUT (li1 0.08 past the jog)
# MAJB: n drain up, p drain down, both onto the strap, which the majb poly contact rises to
L $k0 0.255 [expr {$yS + 0.085}]
L $k1 [expr {$yS - 0.085}] 2.455
R locali [expr {$k0 - 0.085}] [expr {$yS - 0.085}] [expr {$xM + 0.085}] [expr {$yS + 0.085}]
L $xM [expr {$yB - 0.165}] [expr {$yS + 0.085}]
# B: the b contact and the pin on its column, over the 0.85 and 1.19 tracks
L $gB $bLo $bHi
# COUT: drains on k3, joined by a wall 0.17 right of the majb contact and its riser
set xCo [expr {$xM + 0.34}]
set cLo [expr {$yB - 0.335}]; set cHi [expr {$yS + 0.255}]
L $k3b 0.255 $cLo
L $k3b $cHi 2.455
R locali [expr {$k3b - 0.085}] [expr {$cLo - 0.17}] [expr {$xCo + 0.085}] $cLo
R locali [expr {$k3b - 0.085}] $cHi [expr {$xCo + 0.085}] [expr {$cHi + 0.17}]
L $xCo [expr {$cLo - 0.17}] [expr {$cHi + 0.17}]

# ---- top row: p  VPWR | a | (P) | b | SUMB | majb | VPWR | sumb | SUM
#               n  M | a | SUMB | b | M | majb | VGND | sumb | SUM
set ySt 3.435 ;# SUMB strap (0.17 over the VPWR contacts' li1)
ha_cuts pdiffc $k0 3.015 3.185                                       ;# VPWR, one cut low
L $k0 2.72 3.265
ha_cuts pdiffc $k2t 3.055 [expr {$tpO - 0.06}]                       ;# SUMB
L $k2t 2.975 [expr {$ySt + 0.17}]
ha_cuts pdiffc $k3t 3.015 3.185                                      ;# VPWR, one cut low
L $k3t 2.72 3.265
ha_cuts pdiffc $k4 3.015 3.185                                       ;# SUM, li1 across the cut
R locali [expr {$k4 - 0.165}] 3.015 [expr {$k4 + 0.165}] 3.185
# SUMB: strap from the n drain's column to the sumb contact's column (the spine)
R locali [expr {$k1 - 0.085}] $ySt [expr {$xSB + 0.085}] [expr {$ySt + 0.17}]
L $xSB $ySt [expr {$yT + 0.165}]
L $k1 $ySt 5.095
# A: the a contact and the pin at k0, on the 3.57, 3.91 and 4.25 tracks
L $k0 3.485 4.335
# SUM: wall from the p cut's li1 to the n drain
set xSu [expr {$W - 0.17}]
L $xSu 3.015 5.095
# n contacts
foreach x [list $k0 $k1 $k2t] {
    ha_cuts ndiffc $x [expr {$yC - 0.085}] [expr {$yC + 0.085}]
    L $x [expr {$yC - 0.165}] [expr {$yC + 0.165}]
}
ha_cuts ndiffc $k3t [expr {max($tnO, $tnS) + 0.06}] 5.145            ;# VGND
L $k3t [expr {max($tnO, $tnS) - 0.02}] 5.44
ha_cuts ndiffc $k4 [expr {$yC - 0.085}] [expr {$yC + 0.085}]         ;# SUM
L $k4 [expr {$yC - 0.165}] [expr {$yC + 0.165}]
# M: the two n drains of the A || B pull-down, joined on met1 over the band (SUMB's contact between
# them and the VGND strap above leave li1 no way round)
foreach x [list $k0 $k2t] { mcon $x $yC }
R metal1 [expr {$k0 - 0.145}] [expr {$yC - 0.115}] [expr {$k2t + 0.145}] [expr {$yC + 0.115}]

# ---- pins (spec pin order: inputs, outputs, VGND VNB VPB VPWR)
utfa::pin A 1 input [expr {$k0 - 0.085}] 3.80 [expr {$k0 + 0.085}] 4.30
utfa::pin B 2 input [expr {$gB - 0.085}] [expr {$yB - 0.2}] [expr {$gB + 0.085}] [expr {$yB + 0.2}]
utfa::pin COUT 3 output [expr {$xCo - 0.085}] [expr {$cLo - 0.1}] \
    [expr {$xCo + 0.085}] [expr {$cHi + 0.1}]
utfa::pin SUM 4 output [expr {$xSu - 0.085}] 4.20 [expr {$xSu + 0.085}] 4.70
utfa::supplies 5

# ---- implants: NSDM / PSDM 0.125 around their diffusion (PSDM stepped with it, 0.11 clear of
# the poly contacts), HVTP over both p rows, NPC over the poly contacts in full-width bands that
# cover 0.975-1.345 and 4.095-4.465 too, the kit's NPC rows in a row pair, so that the two meet at
# the cell edge without a sliver under npc.1's 0.27
set psd {}
if {$np >= $cp} {
    lappend psd 0 [expr {$bpA - 0.125}] [expr {$sxb + 0.125}] 2.72  0 [expr {$bpC - 0.125}] $W 2.72
} else {
    lappend psd 0 [expr {$bpA - 0.125}] $W 2.72  [expr {$sxb - 0.125}] [expr {$bpC - 0.125}] $W 2.72
}
if {$op >= $sp} {
    lappend psd 0 2.72 [expr {$sxt + 0.125}] [expr {$tpO + 0.125}]  0 2.72 $W [expr {$tpS + 0.125}]
} else {
    lappend psd 0 2.72 $W [expr {$tpO + 0.125}]  [expr {$sxt - 0.125}] 2.72 $W [expr {$tpS + 0.125}]
}
utfa::finish $::utfa_out [list \
    NSDM [list 0 -0.19 $W [expr {max($bnA, $bnC) + 0.125}] \
               0 [expr {min($tnO, $tnS) - 0.125}] $W 5.63] \
    PSDM $psd \
    HVTP [list 0 [expr {min($bpA, $bpC) - 0.185}] $W [expr {max($tpO, $tpS) + 0.185}]] \
    NPC  [list 0 [expr {min($yB - 0.185, 0.975)}] $W [expr {max($yB + 0.185, 1.345)}] \
               0 [expr {min($yT - 0.185, 4.095)}] $W [expr {max($yT + 0.185, 4.465)}]]]
