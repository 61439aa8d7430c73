# utfa_fa_hybb_1: hybrid full adder (double-pass XOR, XOR/XNOR sum, Shannon transmission-gate
# carry, restoring inverters) on the double-height template, painted by Magic Tcl. 13 sites.
# Started from utfa_fa_hyba_1's script: row X's left part (BB inverter, XOR, B and A tracks) and
# its HB inverter (moved right) are hyba's; everything from N0 rightwards sits D (one site) right.
# Bottom row X: the logic. n, from the left:
#   VGND | b | BB  ||  BB | a | H | bb | A | hb | N0 | h | CIN | h | SUMB  ||  MN3
# p: MP0 over MN0, then one strip  B | a | H | b | A | h | N0 | hb | CIN | hb | SUMB  and the HB
# inverter's p (HB | h | VPWR). The n and p gates of a column need not line up: MP2 (b) sits right
# of MN2 (bb), MP7 (h) right of MN7 (hb), and the A wall jogs right under the p band.
# The hb|h gates after A are the carry's A transmission gate (MN7/MP7), the h|hb pair after N0 its
# CIN gate (MN6/MP6), the h|hb pair after CIN the sum's CIN -> SUMB transmission gate (MN5/MP5).
# Top row Y, from the left: the COUT/COUTB inverter pair (one strip COUT | coutb | V | n0 | COUTB),
# the sum's CIN mux pair MN4/MP4 (n H | cin | SUMB, p HB | cin | SUMB) and the SUM inverter
# (SUM | sumb | V, its V on the HB inverter's VPWR column).
# Kit rows abut both outer VGND rails: li1 straps with mcons on the kit's grid lie under them,
# and no li1 of another net comes within 0.17 of them (y 0.255 .. 5.185). Row X's n band is
# low enough for its contacts to sit 0.17 over two li1 tracks under it (BB left, HB right), and
# no poly contact is under it.
# Only li1 and poly route:
# - BB: MN2's gate (bb) is contacted just above the band; its li1 runs down over the gate to the
#   BB track (MN0/MP0's wall, the XOR's BB source);
# - H: the contact sits over MN2's, fed by a jog of the XOR's H wall; the bar runs right through
#   row X's channel (0.21 over the bb/hb pads, 0.21 under the p gates' ends) and is the gate of
#   MN6, MN5 (from below), MP7 (from above) and ends in the HB inverter's two gate columns; MP7's
#   column goes on up to row Y's channel, where a contact feeds MN4's H source;
# - HB: MN7's gate (hb) is contacted above the band under the bar, its li1 down over the gate to
#   the HB track and the HB riser; MP6's and MP5's gates are joined above the p band by a poly
#   bridge, contacted at both ends: the left contact feeds MP4's HB source, the right one the riser;
# - B: MP2's gate is contacted on the B track left of the A wall;
# - CIN, N0 and SUMB leave their row-X walls upward on li1 over the bridge: CIN to a poly contact
#   that is the foot of the cin column, N0 to row Y's channel and left over MP7's column to a
#   contact beside the n0 column, SUMB to the mux's SUMB wall and a contact whose poly runs under
#   the SUM wall to the sumb column.
# VPWR and VGND contacts reach the rails by li1 and mcons only (the LEF gate wants the rails alone).
# Needs ::utfa_root (project) and ::utfa_out (output folder); see flow/paint.tcl.
source [file join $::utfa_root tech utfa_draw.tcl]
utfa::begin utfa_fa_hybb_1 13 [file join $::utfa_root spec utfa_spec.tcl]
set W $utfa::width
# li1 straps with mcons on the kit's grid under both outer VGND rails (kit rows abut there)
utfa::rails_strapped {VGND}

utfa::shorthands
# li1 over a poly contact centred at (X, Y), 0.08 beyond it in y (li.5)
proc lp {x y} { R locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}] }

# ---- bands (um)
set nX {0.465 0.885}   ;# row X n band: contacts high (li1 from 0.595), the tracks below it
set nX0 {0.235 0.655}  ;# MN0's band: low, so its implant stays clear of a left neighbour's
set pX {1.995 2.415}   ;# row X p band
set nX3 {0.135 0.845}  ;# rotated MN3: VGND contacts below its gate, HB above
set gX3 {0.415 0.565}
set nY {4.785 5.205}   ;# row Y n band
set pYw {3.305 3.955}  ;# row Y p, wide devices (0.65)
set pYn {3.535 3.955}  ;# row Y p, narrow devices (0.42)
set ut {0.255 0.425}   ;# the tracks under row X's n band (0.17 clear of the kit's VGND strap)
set e 0.125            ;# diffusion past an end contact's centre
set D 0.46             ;# everything from N0 rightwards sits one site right of hyba's places

# ---- x of row X (contacts c*, gates g*)
lassign {0.28 0.49 0.70} cG0 gB cBB
lassign {1.22 1.43 1.64} cBB2 gA cH
set gBBn 1.98                  ;# MN2 (bb): its contact above the band, the H contact above that
set nA 2.32                    ;# A: n contact; p contact right of MP2
set gBBp 2.43                  ;# MP2 (b), clear of the H pad
set pA 2.64
set h1n 2.72                   ;# MN7 (hb): its contact above the band, under the H bar
set h1p 2.85                   ;# MP7 (h): from the bar up to row Y's channel
set cN0 [expr {2.66 + $D}]
set h2 [expr {2.875 + $D}]
lassign [list [expr {3.555 + $D}] [expr {3.77 + $D}] [expr {3.985 + $D}]] cCI h3 cSB
set s [expr {0.36 + $D}]                           ;# the HB inverter: hyba's, moved right by S
set r3 [list [expr {4.375 + $s}] [expr {4.795 + $s}]]  ;# rotated MN3's diffusion x
set xH3 [expr {4.225 + $s}]                        ;# its gate's column up to the H bar
set xHB [expr {4.29 + $s}]                         ;# HB riser: the track up to MN3's drain and MP3
lassign [list [expr {4.29 + $s}] [expr {4.50 + $s}] [expr {4.71 + $s}]] cHB gH cV3   ;# MP3
set xBL [expr {3.00 + $D}]     ;# bridge's left HB contact (feeds MP4's HB source)
set xBR [expr {4.38 + $D}]     ;# bridge's right HB contact (to the HB riser)
set xb2 2.22                   ;# MP2's B contact, left of the A wall
# ---- x of row Y
# n0 and COUTB sit 0.04 right of where they were first drawn (0.93, 1.145), so MP9's wide band
# reaches 0.25 past the coutb gate (poly.7 of the kit's sky130A.lydrc) and still keeps 0.075 off
# the n0 column's end cap (poly.4)
lassign {0.28 0.495 0.71 0.97 1.185} yCO yCBg yV yN0g yCB   ;# COUT | coutb | V | n0 | COUTB
set xCBc 0.51                  ;# coutb contact in the channel
set xCOw 0.17                  ;# the COUT wall's x in the channel
set xN0c 1.70                  ;# n0 contact in the channel
lassign [list [expr {3.215 + $D}] [expr {3.43 + $D}] [expr {3.645 + $D}]] mH mCI mSB  ;# mux: H/HB | cin | SUMB
set xHc [expr {3.00 + $D}]     ;# H contact feeding MN4's source
lassign [list [expr {$cV3 - 0.43}] [expr {$cV3 - 0.215}] $cV3] ySUM ySBg yVs  ;# SUM | sumb | V
set yPc 4.30                   ;# channel contacts' centre
# ---- y above row X's p band (B/bridge contacts, CIN contact, A track)
set yPB 2.735                  ;# B, bridge contacts' centre
set yCIc 2.985                 ;# CIN contact
set yA0 3.07; set yA1 3.24     ;# A track
set yHc 1.66                   ;# H contact over MN2's (bb) contact
set yGc 1.16                   ;# bb and hb contacts, 0.19 above the n band

utfa::pwell -0.085 1.10
utfa::pwell 4.44 5.525

# ---- row X diffusion and gates
R ndiff [expr {$cG0 - $e}] [lo $nX0] [expr {$cBB + $e}] [hi $nX0]
R ndiff [expr {$cBB2 - $e}] [lo $nX] [expr {$cSB + 0.145}] [hi $nX]
R ndiff [lo $r3] [lo $nX3] [hi $r3] [hi $nX3]
R scnfet [lo $r3] [lo $gX3] [hi $r3] [hi $gX3]
foreach {x0 x1} [list $cG0 $cBB $cBB2 $cSB $cHB $cV3] {
    R pdiff [expr {$x0 - $e}] [lo $pX] [expr {$x1 + $e}] [hi $pX]
}
gate scnfet $gB {*}$nX0
foreach g [list $gA $gBBn $h1n $h2 $h3] { gate scnfet $g {*}$nX }
foreach g [list $gB $gA $gBBp $h1p $h2 $h3 $gH] { gate scpfethvt $g {*}$pX }

# ---- row Y diffusion and gates
# COUT/COUTB strip: MP9 (0.65) wide, MP8 (0.42) narrow; n all 0.42
R ndiff [expr {$yCO - $e}] [lo $nY] [expr {$yCB + $e}] [hi $nY]
R pdiff [expr {$yCO - $e}] [lo $pYw] [expr {$yCBg + 0.075 + 0.25}] [hi $pYw]
R pdiff [expr {$yV - $e}] [lo $pYn] [expr {$yCB + $e}] [hi $pYn]
foreach g [list $yCBg $yN0g] { gate scnfet $g {*}$nY }
gate scpfethvt $yCBg {*}$pYw
gate scpfethvt $yN0g {*}$pYn
# mux
R ndiff [expr {$mH - $e}] [lo $nY] [expr {$mSB + $e}] [hi $nY]
R pdiff [expr {$mH - $e}] [lo $pYn] [expr {$mSB + $e}] [hi $pYn]
gate scnfet $mCI {*}$nY
gate scpfethvt $mCI {*}$pYn
# SUM inverter
R ndiff [expr {$ySUM - $e}] [lo $nY] [expr {$yVs + $e}] [hi $nY]
R pdiff [expr {$ySUM - $e}] [lo $pYw] [expr {$yVs + $e}] [hi $pYw]
gate scnfet $ySBg {*}$nY
gate scpfethvt $ySBg {*}$pYw

# ---- poly, row X
set nb [expr {[lo $nX] - 0.13}]; set nt [expr {[hi $nX] + 0.13}]
set pb [expr {[lo $pX] - 0.13}]; set pt [expr {[hi $pX] + 0.13}]
set hb0 1.505; set hb1 1.655   ;# the H bar: 0.21 over the bb/hb pads, 0.21 under the p gates' ends
# b column (MN0, MP0) up to B's contact on the B track
utfa::poly $gB 0.105 [expr {$yPB + 0.165}]
pcon [expr {$gB + 0.13}] $yPB 0.05 0.08
# a column (MN1, MP1) up to A's contact on the A track, left of the column (0.015 right of hyba's
# place: its pad keeps 0.21 off the moved n0 column's end cap, poly.2)
utfa::poly $gA $nb [expr {$yA1 + 0.08}]
pcon [expr {$gA - 0.055}] [expr {($yA0 + $yA1) / 2.0}] 0.05 0.08
# bb (MN2): contacted above the band (li1 down over the gate to the BB track); the H contact
# sits over it and starts the bar
utfa::poly $gBBn $nb $yGc
pcon $gBBn $yGc 0.08 0.05
pcon $gBBn $yHc 0.08 0.05
R poly [expr {$gBBn - 0.165}] $hb0 [expr {$gH + 0.075}] $hb1
# b (MP2): up to a pad left of the A wall, contacted on the B track
utfa::poly $gBBp $pb [expr {$yPB + 0.165}]
pcon $xb2 $yPB 0.05 0.08
R poly $xb2 [expr {$yPB - 0.165}] [expr {$gBBp + 0.075}] [expr {$yPB + 0.165}]
# hb (MN7): contacted above the band under the bar (li1 down over the gate to the HB track)
utfa::poly $h1n $nb $yGc
pcon $h1n $yGc 0.08 0.05
# h (MN6, MN5) up to the bar
foreach g [list $h2 $h3] { utfa::poly $g $nb $hb1 }
# MP7 (h): from the bar through the p band on up to row Y's channel
set yHb [expr {$yPc - 0.075}]; set yHt [expr {$yPc + 0.075}]
utfa::poly $h1p $hb0 $yHt
# MP6, MP5 (hb): up to the bridge; the bridge's two HB contacts
set bb0 2.49; set bb1 2.64
foreach g [list $h2 $h3] { utfa::poly $g $pb $bb1 }
R poly [expr {$h2 - 0.075}] $bb0 [expr {$xBR + 0.135}] $bb1
pcon $xBL $yPB 0.05 0.08
pcon $xBR $yPB 0.05 0.08
# HB inverter: MN3's gate (rotated) from its column, MP3's column from the bar
R poly [expr {$xH3 - 0.075}] [lo $gX3] [expr {[hi $r3] + 0.13}] [hi $gX3]
utfa::poly $xH3 [lo $gX3] $hb1
utfa::poly $gH $hb0 $pt
# CIN: contact above the bridge, the foot of the cin column
pcon $cCI $yCIc 0.08 0.05
utfa::poly $mCI [expr {$yCIc - 0.135}] 5.335

# ---- poly, row Y
# coutb column, contacted in the channel right of it; n0 column, its N0 contact right of COUTB
utfa::poly $yCBg [expr {[lo $pYw] - 0.13}] 5.335
pcon $xCBc $yPc 0.05 0.08
utfa::poly $yN0g [expr {[lo $pYn] - 0.13}] 5.335
pcon $xN0c $yPc 0.05 0.08
R poly [expr {$yN0g - 0.075}] $yHb $xN0c $yHt
# H: MP7's column turns right to the contact of MN4's H source
R poly [expr {$h1p - 0.075}] $yHb $xHc $yHt
pcon $xHc $yPc 0.05 0.08
# sumb column; SUMB's contact on its riser, poly under the SUM wall to the column
utfa::poly $ySBg [expr {[lo $pYw] - 0.13}] 5.335
pcon $cSB $yPc 0.05 0.08
R poly $cSB $yHb $ySBg $yHt

# ---- row X contacts and li1
set nC 0.675                        ;# n contact bottom: li1 from 0.595, 0.17 over the tracks
set pC [expr {[lo $pX] + 0.125}]    ;# p contact bottom
foreach x [list $cH $nA $cN0 $cCI $cSB] { nc $x $nC }
nc $cBB2 0.525                      ;# BB: low (left end of the strip), li1 down to the BB track
foreach x [list $cG0 $cBB] { nc $x [expr {[lo $nX0] + 0.125}] }
foreach x [list $cG0 $cBB $cBB2 $cH $pA $cN0 $cCI $cSB $cHB $cV3] { pcn $x $pC }
set nL [expr {$nC - 0.08}]; set nU [expr {$nC + 0.25}]
set pL [expr {$pC - 0.08}]; set pU [expr {$pC + 0.25}]
# VGND: down to the strap
L $cG0 -0.085 [expr {[lo $nX0] + 0.375}]
# rotated MN3: VGND contact below the gate (right of the riser), HB contact above it
set x3v [expr {4.63 + $s}]; set x3h [expr {4.585 + $s}]
nc $x3v 0.195; nc $x3h 0.615
L $x3v -0.085 0.445
R locali [expr {$xHB - 0.085}] 0.615 [expr {$x3h + 0.165}] 0.785
# BB: MN0/MP0 wall, down to the track; the XOR's BB source; the track to the bb contact's li1
L $cBB [lo $ut] $pU
L $cBB2 [lo $ut] 0.775
R locali [expr {$cBB - 0.085}] [lo $ut] [expr {$gBBn + 0.085}] [hi $ut]
L $gBBn [lo $ut] [expr {$yGc + 0.165}]
# HB: from the hb contact down to the track, along it to the riser, up MN3's drain and MP3's
# to the right bridge contact
L $h1n [lo $ut] [expr {$yGc + 0.165}]
R locali [expr {$h1n - 0.085}] [lo $ut] [expr {$xHB + 0.085}] [hi $ut]
L $xHB [lo $ut] [expr {$yPB + 0.085}]
R locali [expr {$xBR - 0.085}] [expr {$yPB - 0.085}] [expr {$xHB + 0.085}] [expr {$yPB + 0.085}]
# H: wall, jog right over MN2's contact to the H contact
L $cH $nL $pU
R locali [expr {$cH - 0.085}] [expr {$yHc - 0.165}] [expr {$gBBn + 0.085}] [expr {$yHc + 0.165}]
# A: n contact up, right under the p band to the p contact, up to the A track; the track left
# to the a column's contact
L $nA $nL $pL
R locali [expr {$nA - 0.085}] [expr {$pL - 0.17}] [expr {$pA + 0.085}] $pL
L $pA [expr {$pL - 0.17}] $yA1
R locali [expr {$gA - 0.07 - 0.165}] $yA0 [expr {$pA + 0.085}] $yA1
# B: the B source up to the B track; the track from the b column's contact to MP2's
set xB [expr {$gB + 0.13}]
L $cBB2 [expr {$pL - 0.32}] [expr {$yPB + 0.085}]
R locali [expr {$xB - 0.085}] [expr {$yPB - 0.085}] [expr {$xb2 + 0.085}] [expr {$yPB + 0.085}]
R locali [expr {$xB - 0.085}] [expr {$yPB - 0.165}] [expr {$xB + 0.085}] [expr {$yPB + 0.165}]
R locali [expr {$xb2 - 0.085}] [expr {$yPB - 0.165}] [expr {$xb2 + 0.085}] [expr {$yPB + 0.165}]
# VPWR of MP0: up to an mcon under the rail, on up to the strip's V bus; MP3's VPWR: through an
# mcon on up to the SUM inverter's V
set vb0 3.07; set vb1 3.24
L $cG0 $pL $vb1; mcon $cG0 2.72
L $cV3 $pL 3.90; mcon $cV3 2.72
# N0 wall: up to row Y's channel, left over MP7's column to the n0 contact
L $cN0 $nL [expr {$yPc + 0.085}]
R locali [expr {$xN0c - 0.085}] [expr {$yPc - 0.085}] [expr {$cN0 + 0.085}] [expr {$yPc + 0.085}]
# CIN wall (the pin): up to the cin column's foot contact
L $cCI $nL [expr {$yCIc + 0.165}]
# SUMB wall: up to row Y's channel, its contact there, and left to the mux's SUMB wall
L $cSB $nL [expr {$yPc + 0.085}]
R locali [expr {$mSB - 0.085}] [expr {$yPc - 0.085}] [expr {$cSB + 0.085}] [expr {$yPc + 0.085}]
# MP4's HB source: down to the bridge's left contact
R locali [expr {$xBL - 0.085}] [expr {$yPB - 0.085}] [expr {$mH + 0.085}] [expr {$yPB + 0.085}]

# ---- row Y contacts and li1
set yC [expr {[lo $nY] + 0.125}]   ;# n contact bottom
foreach x [list $yCO $yV $yCB $mH $mSB $ySUM $yVs] { nc $x $yC }
set yL [expr {$yC - 0.08}]; set yU [expr {$yC + 0.25}]
set qB 3.56; set qT 3.725          ;# p contact bottoms: low (li1 down) and high (li1 up)
set qN [expr {[lo $pYn] + 0.06}]  ;# low contact in a narrow band
pcn $yCO $qT; pcn $yV $qN; pcn $yCB $qT
pcn $mH $qN; pcn $mSB $qT
pcn $ySUM 3.385; pcn $ySUM $qT; pcn $yVs 3.385; pcn $yVs $qT
# VGND: up to the top strap (utfa::rails_strapped)
foreach x [list $yV $yVs] { L $x $yL 5.44 }
# COUT wall (the pin)
L $yCO [expr {$qT - 0.08}] [expr {$qT + 0.25}]
L $yCO $yL $yU
L $xCOw [expr {$qT - 0.08}] $yU
# V of the strip: down to the V bus, left to MP0's VPWR column
L $yV $vb0 [expr {$qN + 0.25}]
R locali [expr {$cG0 - 0.085}] $vb0 [expr {$yV + 0.085}] $vb1
# COUTB wall; along the channel to the coutb contact
L $yCB [expr {$qT - 0.08}] $yU
R locali [expr {$xCBc - 0.085}] [expr {$yPc - 0.085}] [expr {$yCB + 0.085}] [expr {$yPc + 0.085}]
# mux: HB source down to the bridge; H source down to its contact, left; SUMB wall
L $mH [expr {$yPB - 0.085}] [expr {$qN + 0.25}]
L $mH [expr {$yPc - 0.085}] $yU
R locali [expr {$xHc - 0.085}] [expr {$yPc - 0.085}] [expr {$mH + 0.085}] [expr {$yPc + 0.085}]
L $mSB [expr {$qT - 0.08}] $yU
# SUM wall (the pin); the inverter's V down its column to MP3's VPWR
L $ySUM [expr {3.385 - 0.08}] $yU
L $yVs 3.80 [expr {$qT + 0.25}]

# li1 0.08 past the poly contacts in y
foreach {x y} [list $xCBc $yPc $xN0c $yPc $xHc $yPc $cSB $yPc $xBL $yPB $xBR $yPB] { lp $x $y }
# ... filled solid to the same net's li1 beside them (KLayout flags narrower notches)
R locali [expr {$xBL - 0.085}] [expr {$yPB - 0.165}] [expr {$mH + 0.085}] [expr {$yPB + 0.165}]
R locali [expr {$xHc - 0.085}] [expr {$yPc - 0.165}] [expr {$mH + 0.085}] [expr {$yPc + 0.165}]
R locali [expr {$xBR - 0.085}] [expr {$yPB - 0.165}] [expr {$xHB + 0.085}] [expr {$yPB + 0.165}]

# ---- internal net names (plain li1 labels)
utfa::labels [list BB $cBB 1.2 H $cH 1.9 HB $xHB 1.2 N0 $cN0 1.25 \
                         COUTB $yCB 4.6 SUMB $cSB 1.25]

# ---- pins (spec pin order: inputs, outputs, VGND VNB VPB VPWR)
utfa::pin A 1 input [expr {$nA - 0.085}] 1.0 [expr {$nA + 0.085}] 1.4
utfa::pin B 2 input [expr {$cBB2 - 0.085}] 1.8 [expr {$cBB2 + 0.085}] 2.2
utfa::pin CIN 3 input [expr {$cCI - 0.085}] 1.0 [expr {$cCI + 0.085}] 1.4
utfa::pin COUT 4 output [expr {$xCOw - 0.085}] 4.0 [expr {$xCOw + 0.085}] 4.4
utfa::pin SUM 5 output [expr {$ySUM - 0.085}] 4.0 [expr {$ySUM + 0.085}] 4.4
utfa::supplies 6

# Implants: at both edges as the kit's (NSDM below 1.01 / above 4.43, PSDM over the p region).
utfa::finish $::utfa_out {
    NSDM {0 -0.19 W 1.01  0 4.43 W 5.63}
    PSDM {0 1.36 0.42 4.08  5.14 1.36 W 4.08}
    HVTP {0 1.25 W 4.19}
}
