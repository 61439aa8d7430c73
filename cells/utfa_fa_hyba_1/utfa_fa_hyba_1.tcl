# utfa_fa_hyba_1: hybrid full adder (double-pass XOR, lvt pass-transistor muxes, restoring
# inverters) on the double-height template, painted by Magic Tcl.
# Bottom row X: the logic. n, from the left:
#   VGND | b | BB  ||  BB | a | H | bb | A | hb* | N0 | h* | CIN | hb* | N1 | h* | COUTB
# (* lvt pass devices); p: MP0 over MN0 (VPWR | b | BB), the XOR pair over the XOR's n pair
# (B | a | H | b | A; its b gate and A contact sit left of the n pair's bb gate and A contact).
# The 0.84 n devices MN8, MN10 (one device each: the device count counts fingers, and 0.84 does not
# fit a band upright) are rotated: the gate runs along the band, with source contacts on one side of
# it and drain contacts on the other.
# Top row Y, from the left: the COUT inverter (p VPWR | coutb | COUT, n COUT | coutb | VGND), MN8,
# the n0 column, MN10, the n1 column with MP10 and the SUM inverter (SUMB | n1 | VPWR | sumb | SUM
# over VGND | sumb | SUM), then the HB inverter (p VPWR | h | HB over n VGND | h | HB). MP8 sits on
# the n0 column under the VPWR rail.
# Only li1 and poly route. Row X's outer VGND rail carries a full li1 strap with mcons on the kit's
# grid (x = 0.23 + k * 0.46), as the top rail does, so kit rows sharing either outer rail abut; no
# other li1 comes within 0.17 of either strap (y 0.255 .. 5.185). The XOR knot is untied so:
# - an li1 track under row X's n band (y 0.255-0.425; the band sits at 0.465-0.885, its contacts in
#   its upper part, 0.17 above the track) takes BB from its contacts to the bb gate, and a second
#   stretch of it takes HB from the HB riser (right end) to the two hb* gates. No poly contact fits
#   under the band (0.19 to the n diffusion, and the li1 over it would come within 0.17 of the
#   strap), so each of those three gates is contacted just above the band on an li1 stripe that
#   rises from the track across the band between the gate's two neighbouring contacts (their
#   spacing widened to 0.51 for it);
# - H leaves the XOR on a poly bar in row X's channel above those contacts (contacted right of the
#   p pair's b gate, reached by an li1 jog from the H wall over the bb contact), passes under the
#   A, N0, CIN, N1 and COUTB walls, is the gate of both h* devices and rises at the right end as
#   the HB inverter's gate column into row Y; HB comes down from row Y on the riser;
# - above the XOR's p pair, B runs on a low li1 track (b gates, the B source) and A on a high one.
# N0 and N1 leave their contacts on poly (contacts above the H bar) and rise to row Y as the n0 and
# n1 columns, which end as MN8's and MN10's gates; COUTB runs in row Y's channel from MN8's drain to
# the coutb contact and down MP8's drain to an li1 bus under the VPWR rail to the last lvt source.
# VPWR contacts reach the rail by li1 and mcons only (the LEF gate wants the rails alone).
# Needs ::utfa_root (project) and ::utfa_out (output folder); see flow/paint.tcl.
source [file join $::utfa_root tech utfa_draw.tcl]
utfa::begin utfa_fa_hyba_1 12 [file join $::utfa_root spec utfa_spec.tcl]
set W $utfa::width
utfa::rails_strapped {VGND}

utfa::shorthands

# ---- bands (um)
set nX {0.465 0.885}   ;# row X n band: the track below it, its gate contacts above it
set nX0 {0.235 0.655}  ;# MN0's band: low, so its implant stays clear of a left neighbour's
set pX {1.975 2.395}   ;# row X p band
set nY {4.785 5.205}   ;# row Y n band
set pYw {3.305 3.955}  ;# row Y p, wide devices (0.65)
set pYn {3.535 3.955}  ;# row Y p, narrow devices (0.42)
set nYr {4.495 5.205}  ;# row Y n band of the rotated devices: VGND contacts above, drain below
set gYr {4.775 4.925}  ;# their gates
set pB8 {2.67 3.09}    ;# MP8, under the VPWR rail
set ut {0.255 0.425}   ;# the track under row X's n band (0.17 above the VGND strap)
set e 0.125            ;# diffusion past an end contact's centre
set eR 0.145           ;# ... at the band's right end (its contact sits high: x enclosure 0.06)
set nC 0.675           ;# n band contact bottom (li1 0.595 up: 0.17 above the track)
set gC 1.16            ;# gate contacts above the n band (licon 0.19 above the diffusion)
set yH 1.64            ;# H contact; the H bar runs at 1.505-1.655 (0.21 above the gate pads)
set yNc 2.00           ;# N0, N1 contacts (pads 0.21 above the H bar)

# ---- x of row X (contacts c*, gates g*)
lassign {0.28 0.49 0.70} cG0 gB cBB
lassign {1.22 1.43 1.64 1.85 2.22} cBB2 gA cH gBp cAp    ;# XOR (p: B | a | H | b | A)
set gBB 2.10                                             ;# n pair's bb gate (its stripe)
set cA 2.64                                              ;# n pair's A contact
lassign {2.98 3.32 3.535 3.75 4.09 4.43 4.645 4.86} h1 cN0 h2 cCI h3 cN1 h4 cCB
set xHc 2.30                   ;# H's poly contact: 0.21 right of the p b gate
set xHB 5.26                   ;# HB riser (track to row Y)
set xHg 5.05                   ;# H column: the HB inverter's gate
# ---- x of row Y
lassign {0.28 0.49 0.70} yV1 yCBg yCO              ;# MP9: VPWR | coutb | COUT; MN9: COUT | coutb | VGND
set r8 {1.095 1.935}; set r10 {2.57 3.41}          ;# rotated devices' diffusion x
lassign {2.085 2.59 2.80 3.01} yN0 yV8 yN0p yCB8    ;# n0 column; MP8: VPWR | n0 | COUTB
lassign {3.56 3.35 3.77 3.835 4.05 4.32} yN1 ySB yVp yVn ySBg ySUM
lassign {4.84 5.26} yV3 yHB3                       ;# HB inverter: VPWR/VGND | h | HB
set xCBc 0.62; set xSBc 3.98                       ;# coutb, sumb contacts (0.34 off the walls)
set yPc 4.30                                       ;# their y in row Y's channel

utfa::pwell -0.085 1.10
utfa::pwell 4.44 5.525

# ---- row X diffusion and gates
R ndiff [expr {$cG0 - $e}] [lo $nX0] [expr {$cBB + $e}] [hi $nX0]
R ndiff [expr {$cBB2 - $e}] [lo $nX] [expr {$cCB + $eR}] [hi $nX]
foreach {x0 x1} [list $cG0 $cBB $cBB2 $cAp] {
    R pdiff [expr {$x0 - $e}] [lo $pX] [expr {$x1 + $e}] [hi $pX]
}
gate scnfet $gB {*}$nX0
foreach g [list $gA $gBB] { gate scnfet $g {*}$nX }
foreach g [list $h1 $h2 $h3 $h4] { gate nfetlvt $g {*}$nX }
foreach g [list $gB $gA $gBp] { gate scpfethvt $g {*}$pX }

# ---- row Y diffusion and gates
# COUT and SUM inverters: ordinary columns (n 0.42, p 0.65)
R ndiff [expr {$yV1 - $e}] [lo $nY] [expr {$yCO + $e}] [hi $nY]
R ndiff [expr {$yN1 + 0.15}] [lo $nY] [expr {$ySUM + $e}] [hi $nY]
R pdiff [expr {$yV1 - $e}] [lo $pYw] [expr {$yCO + $e}] [hi $pYw]
foreach g [list $yCBg $ySBg] { gate scnfet $g {*}$nY; gate scpfethvt $g {*}$pYw }
# MN8, MN10 (0.84): rotated
foreach r [list $r8 $r10] {
    R ndiff [lo $r] [lo $nYr] [hi $r] [hi $nYr]
    R scnfet [lo $r] [lo $gYr] [hi $r] [hi $gYr]
}
# MP8 on the n0 column under the rail; MP10 (n1 column) and MP11 in one strip
R pdiff [expr {$yV8 - $e}] [lo $pB8] [expr {$yCB8 + $e}] [hi $pB8]
gate scpfethvt $yN0p {*}$pB8
R pdiff [expr {$ySB - $e}] [lo $pYn] [expr {$ySUM + $e}] [hi $pYn]
R pdiff [expr {$yN1 + 0.15}] [lo $pYw] [expr {$ySUM + $e}] [hi $pYw]
gate scpfethvt $yN1 {*}$pYn
# HB inverter (MP3 over MN3, 0.42 each) at row Y's right end
R pdiff [expr {$yV3 - $e}] [lo $pYn] [expr {$yHB3 + $e}] [hi $pYn]
R ndiff [expr {$yV3 - $e}] [lo $nY] [expr {$yHB3 + $e}] [hi $nY]
gate scpfethvt $xHg {*}$pYn
gate scnfet $xHg {*}$nY

# ---- poly, row X
set nb [expr {[lo $nX] - 0.13}]
set pb [expr {[lo $pX] - 0.13}]
# b column (MN0, MP0) up to B's contact on the B track
utfa::poly $gB 0.105 2.88
pcon [expr {$gB + 0.13}] 2.715 0.05 0.08
# a column (MN1, MP1) up to A's contact on the A track, left of the column
utfa::poly $gA $nb 3.30
pcon [expr {$gA - 0.07}] 3.135 0.05 0.08
# b (MP2): contacted on the B track
utfa::poly $gBp $pb 2.88
pcon $gBp 2.715 0.05 0.08
# bb (MN2) and the hb* gates: contacted just above the band on their stripes
foreach g [list $gBB $h1 $h3] { utfa::poly $g $nb $gC; pcon $g $gC 0.08 0.05 }
# H: contact right of the b gate, bar to the HB inverter's gate column; h* gates up to the bar
pcon $xHc $yH 0.08 0.05
R poly [expr {$xHc - 0.165}] 1.505 [expr {$xHg + 0.075}] 1.655
foreach g [list $h2 $h4] { utfa::poly $g $nb 1.655 }
utfa::poly $xHg 1.505 [expr {[hi $nY] + 0.13}]
# N0: contact above the bar, jog left to MP8's gate under the rail, which rises and jogs back left
# above it (clear of the XOR's B contact) to the n0 column, which ends as MN8's gate
pcon $cN0 $yNc 0.08 0.05
R poly [expr {$yN0p - 0.075}] 1.985 $cN0 2.135
utfa::poly $yN0p 1.985 3.45
R poly [expr {$yN0 - 0.075}] 3.30 [expr {$yN0p + 0.075}] 3.45
utfa::poly $yN0 3.30 [hi $gYr]
R poly [expr {[lo $r8] - 0.13}] [lo $gYr] [expr {$yN0 + 0.075}] [hi $gYr]
# N1: contact above the bar, riser, jog left to the n1 column (MP10), which ends as MN10's gate
pcon $cN1 $yNc 0.08 0.05
utfa::poly $cN1 1.865 2.90
R poly [expr {$yN1 - 0.075}] 2.75 [expr {$cN1 + 0.075}] 2.90
utfa::poly $yN1 2.75 [hi $gYr]
R poly [expr {[lo $r10] - 0.13}] [lo $gYr] [expr {$yN1 + 0.075}] [hi $gYr]
# coutb and sumb columns, contacted in row Y's channel beside them
foreach {g x} [list $yCBg $xCBc $ySBg $xSBc] {
    utfa::poly $g [expr {[lo $pYw] - 0.13}] 5.335
    pcon $x $yPc 0.05 0.08
}

# ---- row X contacts and li1
set pC [expr {[lo $pX] + 0.125}]   ;# p contact bottom
foreach x [list $cH $cA $cN0 $cCI $cN1 $cCB] { nc $x $nC }
nc $cBB2 [expr {[lo $nX] + 0.06}]  ;# BB: low, on the track
foreach x [list $cG0 $cBB] { nc $x [expr {[lo $nX0] + 0.125}] }
foreach x [list $cG0 $cBB $cBB2 $cH $cAp] { pcn $x $pC }
set nL [expr {$nC - 0.08}]; set nU [expr {$nC + 0.25}]
set pL [expr {$pC - 0.08}]; set pU [expr {$pC + 0.25}]
set tL [lo $ut]
# VGND: down to the strap
L $cG0 -0.085 [expr {[lo $nX0] + 0.375}]
# BB: MN0/MP0 wall, down to the track, along it to the bb stripe and its contact
L $cBB $tL $pU
L $cBB2 $tL [expr {[lo $nX] + 0.31}]
R locali [expr {$cBB - 0.085}] $tL [expr {$gBB + 0.085}] [hi $ut]
L $gBB $tL [expr {$gC + 0.085}]
R locali [expr {$gBB - 0.165}] [expr {$gC - 0.085}] [expr {$gBB + 0.165}] [expr {$gC + 0.085}]
# HB: from the riser along the track to the hb* stripes; the riser up to MP3's and MN3's drains
R locali [expr {$h1 - 0.085}] $tL [expr {$xHB + 0.085}] [hi $ut]
foreach g [list $h1 $h3] { L $g $tL [expr {$gC + 0.165}] }
# H: wall, jog right over the bb contact to the bar's contact
L $cH $nL $pU
R locali [expr {$cH - 0.085}] 1.555 [expr {$xHc + 0.085}] 1.725
L $xHc [expr {$yH - 0.165}] [expr {$yH + 0.165}]
# A: n contact up, left to the p contact; the p contact up to the A track; A track left to the
# a column's contact
L $cA $nL 2.35
R locali [expr {$cAp - 0.085}] 2.18 [expr {$cA + 0.085}] 2.35
L $cAp $pL 3.22
R locali [expr {$gA - 0.07 - 0.165}] 3.05 [expr {$cAp + 0.085}] 3.22
# B: the B source up to the B track; the track from the b column's contact to the b gate's
set xB [expr {$gB + 0.13}]
L $cBB2 1.70 2.80
R locali [expr {$xB - 0.085}] 2.63 [expr {$gBp + 0.085}] 2.80
R locali [expr {$xB - 0.085}] 2.55 [expr {$xB + 0.085}] 2.88
R locali [expr {$gBp - 0.085}] 2.55 [expr {$gBp + 0.085}] 2.88
# VPWR of MP0 (joined by MP9's above): up to an mcon under the rail
L $cG0 $pL 2.805; mcon $cG0 2.72
# N0, N1: up to their poly contacts; CIN: the pin
foreach x [list $cN0 $cN1] {
    L $x $nL [expr {$yNc + 0.085}]
    R locali [expr {$x - 0.165}] [expr {$yNc - 0.085}] [expr {$x + 0.165}] [expr {$yNc + 0.085}]
}
L $cCI $nL 1.70
# COUTB: up to the bus under the VPWR rail, along it to MP8's drain
L $cCB $nL 2.56
R locali [expr {$yCB8 - 0.085}] 2.39 [expr {$cCB + 0.085}] 2.56

# ---- MP8 (under the rail): VPWR straight into an mcon, COUTB on its column up to row Y
set q8 [expr {[lo $pB8] + 0.09}]
pcn $yV8 $q8; pcn $yCB8 $q8
L $yV8 [expr {$q8 - 0.08}] [expr {$q8 + 0.25}]
mcon $yV8 [expr {$q8 + 0.085}]

# ---- row Y contacts and li1
set yC [expr {[lo $nY] + 0.125}]
foreach x [list $yCO $yV1 $yVn $ySUM $yV3 $yHB3] { nc $x $yC }
set yL [expr {$yC - 0.08}]; set yU [expr {$yC + 0.25}]
set qC 3.66                          ;# p contact bottom in the narrow band
foreach x [list $ySB $yVp $yV3 $yHB3] { pcn $x $qC }
pcn $ySUM 3.375; pcn $ySUM 3.715
pcn $yV1 3.375; pcn $yCO 3.715
# rotated devices: two contacts along each side
set rcT 4.975; set rcB 4.555
foreach r [list $r8 $r10] {
    set m [expr {([lo $r] + [hi $r]) / 2.0}]
    foreach x [list [expr {$m - 0.2}] [expr {$m + 0.2}]] { nc $x $rcT; nc $x $rcB }
    # VGND side up to the strap
    R locali [expr {$m - 0.365}] $rcT [expr {$m + 0.365}] 5.44
}
# VGND: up to the top strap (drawn with the rails)
foreach x [list $yCO $yVn $yV3] { L $x $yL 5.44 }
# SUM wall (the pin); COUT: p drain (right) over to the n drain (left), below the coutb contact
L $ySUM 3.295 $yU
L $yCO 3.635 3.965
R locali [expr {$yV1 - 0.085}] 3.795 [expr {$yCO + 0.085}] 3.965
L $yV1 3.795 $yU
# COUTB: MN8's drain side, along the channel from the coutb contact to MP8's drain column
set cy0 [expr {$yPc - 0.085}]; set cy1 [expr {$yPc + 0.085}]
set m8 [expr {([lo $r8] + [hi $r8]) / 2.0}]
R locali [expr {$m8 - 0.365}] $cy0 [expr {$m8 + 0.365}] [expr {$rcB + 0.17}]
R locali [expr {$xCBc - 0.085}] $cy0 [expr {$yCB8 + 0.085}] $cy1
R locali [expr {$xCBc - 0.085}] [expr {$cy0 - 0.08}] [expr {$xCBc + 0.085}] [expr {$cy1 + 0.08}]
L $yCB8 2.39 $cy1
# SUMB: MN10's drain side, down MP10's drain, right in the channel to the sumb contact
set m10 [expr {([lo $r10] + [hi $r10]) / 2.0}]
R locali [expr {$m10 - 0.365}] $rcB [expr {$ySB + 0.085}] [expr {$rcB + 0.17}]
L $ySB [expr {$qC - 0.08}] [expr {$rcB + 0.17}]
R locali [expr {$ySB - 0.085}] $cy0 [expr {$xSBc + 0.085}] $cy1
R locali [expr {$xSBc - 0.085}] [expr {$cy0 - 0.08}] [expr {$xSBc + 0.085}] [expr {$cy1 + 0.08}]
# VPWR: MP10/MP11 and MP3 down to mcons in the rail; MP9 joins MP0's stub
foreach x [list $yVp $yV3] {
    L $x 2.76 [expr {$qC + 0.25}]
    mcon $x 2.845
}
L $yV1 2.72 3.625
# HB: the riser from the track up to MP3's and MN3's drains
L $xHB $tL $yU

# ---- internal net names (plain li1 labels)
utfa::labels [list BB $cBB 1.2 H $cH 1.9 HB $xHB 1.2 N0 $cN0 1.25 N1 $cN1 1.25 \
                         COUTB $cCB 1.25 SUMB $ySB 4.0]

# ---- pins (spec pin order: inputs, outputs, VGND VNB VPB VPWR)
utfa::pin A 1 input [expr {$cA - 0.085}] 1.0 [expr {$cA + 0.085}] 1.4
utfa::pin B 2 input [expr {$cBB2 - 0.085}] 1.8 [expr {$cBB2 + 0.085}] 2.2
utfa::pin CIN 3 input [expr {$cCI - 0.085}] 1.0 [expr {$cCI + 0.085}] 1.4
utfa::pin COUT 4 output [expr {$yV1 - 0.085}] 4.2 [expr {$yV1 + 0.085}] 4.6
utfa::pin SUM 5 output [expr {$ySUM - 0.085}] 4.0 [expr {$ySUM + 0.085}] 4.4
utfa::supplies 6

# Implants: at both edges as the kit's (NSDM below 1.01 / above 4.43, PSDM over the p region);
# NSDM reaches 4.37 under the rotated devices, away from the edges; PSDM keeps 0.11 off every
# poly contact (licon.9); HVTP over the p region, held 0.38 off the lvt devices' LVTN.
utfa::finish $::utfa_out {
    NSDM {0 -0.19 W 1.01  0 4.43 W 5.63  0.97 4.37 3.535 4.43}
    PSDM {0 1.36 0.42 4.08  0 1.85 2.47 2.52  0 3.18 0.95 4.08  4.68 1.36 W 4.08
          2.34 2.52 3.26 3.215  3.10 3.18 W 4.08}
    HVTP {0 1.25 1.81 4.19  1.81 1.525 W 4.19}
}
