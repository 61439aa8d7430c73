# utfa_fa_mirror_1: 28T mirror full adder on the double-height template, painted by Magic Tcl.
# Bottom row C: carry stage -> COUTB and the COUT inverter:
#   COUT | icout | GND | q | s | p | COUTB | CIN | X | a | GND | b | X      (n; p the same with VPWR)
# Top row S: sum stage -> SUMB and the SUM inverter:
#   GND | c' | Z | b' | GND | a' | Z | CO | SUMB | x | s1 | y | s2 | z | GND | isum | SUM
# Only li1 and poly route (pins on li1), so the floorplan is built around three ideas:
# - Full-height gate columns: icout/CO (COUTB), q/x (A), p/y (B), CIN/z (CIN) serve both rows, so
#   COUTB crosses the rail in poly and the inputs need no li1 between the rows there.
# - The VPWR rail has no li1 strap: each row's VPWR contacts join a li1 strap hugging its p band,
#   and one bar at the right edge ties both straps to the rail. The zone between the straps carries
#   two free li1 tracks: B (lower: b', p/y, a) and A (upper: a', q/x, b); they run left into the
#   empty left part of row C, where they become the A and B pins.
# - Row S's channel carries CIN (c' to z; its pin at the left end) between the Z arcs / SUMB layers;
#   SUMB reaches the SUM inverter by a wall at isum, so no li1 crosses it. Row C's channel holds the
#   X arcs, the COUTB wall and COUTB's strap to the COUT inverter.
# The COUT inverter's p device grows up into the zone and the SUM inverter's into row S's channel.
# Series orders (the CDL follows): COUTB-p(B)-s-q(A)-GND and SUMB-x(A)-s1-y(B)-s2-z(CIN)-GND.
# Needs ::utfa_root (project) and ::utfa_out (output folder); see flow/paint.tcl.
source [file join $::utfa_root tech utfa_draw.tcl]
utfa::begin utfa_fa_mirror_1 10 [file join $::utfa_root spec utfa_spec.tcl]
set W $utfa::width
utfa::rails_strapped {VGND}

# ---- widths (um): core devices, then the inverters
set WnC 0.42 ;# row C n core
set WnS 0.42 ;# row S n core
# p core bands are fixed at 0.585 by the zone (pads 0.235 clear of pdiff), see pS0/pC1 below.

# ---- x of contact columns and gates
# row C
lassign {1.48 1.765 2.0 2.24 2.605 2.845 3.085 3.30 3.515 3.73 3.945 4.16} \
    cCOUT gIC cG1 gQ gP cCB gCI cX1 gA cG2 gB cX2
# row S
lassign {0.26 0.475 0.69 0.905 1.12 1.335 1.55 1.765 2.0 2.24 2.605 3.085 3.30 3.73 3.945} \
    sG0 gC_ sZ1 gB_ sG2 gA_ sZ3 gCO sSB gx gy gz sG4 gIS sSUM

# ---- y of the bands (row C bottom, row S top)
set nC0 0.235; set nC1 [expr {$nC0 + $WnC}]; set nCi 0.885     ;# icout n top
set pC0 1.485; set pC1 2.07;  set pCi 2.41                      ;# icout p top
set pS0 3.05;  set pS1 3.635; set pSi 3.955                     ;# isum p top
set pSb 3.235                                                   ;# isum p bottom (clears b's pad)
set nS1 5.205; set nS0 [expr {$nS1 - $WnS}]; set nSi 4.555      ;# isum n bottom
# li1 levels
set yXn  {0.715 0.885}    ;# Xn arc (row C, low)
set yXp  {1.42 1.59}      ;# Xp arc (row C, high)
set yCB  {1.075 1.245}    ;# COUTB strap to the COUT inverter's poly contact
set ySC  {1.965 2.135}    ;# row C VPWR strap
set yB   {2.305 2.475}    ;# zone track B
set yA   {2.645 2.815}    ;# zone track A
set ySS  {2.985 3.155}    ;# row S VPWR strap
set yHi  {3.695 3.865}    ;# row S high layer: Zp arc, SUMB (p side)
set yMid {4.035 4.205}    ;# row S middle: CIN
set yLo  {4.375 4.545}    ;# row S low layer: Zn arc, SUMB (n side)

utfa::shorthands
proc mid {l} { expr {([lindex $l 0] + [lindex $l 1]) / 2.0} }

utfa::pwell -0.085 1.0
utfa::pwell 4.44 5.525

# ---- diffusion and gates
set e 0.125 ;# diffusion past an end contact's centre (0.04 beside it, 0.06 above/below)
# row C n: core band, icout taller (W 0.65)
utfa::rect ndiff [expr {$cCOUT - $e}] $nC0 [expr {$cX2 + $e}] $nC1
utfa::rect ndiff [expr {$cCOUT - $e}] $nC0 [expr {$gIC + 0.325}] $nCi
# row C p: core band, icout grown into the zone (W 0.925)
utfa::rect pdiff [expr {$cCOUT - $e}] $pC0 [expr {$cX2 + $e}] $pC1
utfa::rect pdiff [expr {$cCOUT - $e}] $pC0 [expr {$gIC + 0.325}] $pCi
# row S p: core band, isum grown into the channel (W 0.72)
utfa::rect pdiff [expr {$sG0 - $e}] $pS0 [expr {$sG4 + $e}] $pS1
utfa::rect pdiff [expr {$gIS - 0.325}] $pSb [expr {$sSUM + 0.145}] $pSi
# row S n: core band, isum taller (W 0.65)
utfa::rect ndiff [expr {$sG0 - $e}] $nS0 [expr {$sSUM + $e}] $nS1
utfa::rect ndiff [expr {$gIS - 0.325}] $nSi [expr {$sSUM + 0.145}] $nS1

gate scnfet $gIC $nC0 $nCi
gate scpfethvt $gIC $pC0 $pCi
foreach g [list $gQ $gP $gCI $gA $gB] { gate scnfet $g $nC0 $nC1; gate scpfethvt $g $pC0 $pC1 }
foreach g [list $gC_ $gB_ $gA_ $gCO $gx $gy $gz] { gate scpfethvt $g $pS0 $pS1; gate scnfet $g $nS0 $nS1 }
gate scpfethvt $gIS $pSb $pSi
gate scnfet $gIS $nSi $nS1

# ---- poly: full-height columns, row-only gates, and the pads of the poly contacts
foreach g [list $gIC $gQ $gP $gCI] { utfa::poly $g 0.105 5.335 }
# zone contacts: licon centred on the track, pad 0.05 beside / 0.08 above and below
proc pcz {x y gx} {
    utfa::rect poly [expr {min($x - 0.135, $gx - 0.075)}] [expr {$y - 0.165}] \
                    [expr {max($x + 0.135, $gx + 0.075)}] [expr {$y + 0.165}]
    utfa::cut polycont $x [expr {$y - 0.085}]
}
set yBm [mid $yB]; set yAm [mid $yA]
utfa::poly $gA 0.105 $yBm;  pcz $gA $yBm $gA                 ;# a (B) -> track B
utfa::poly $gB 0.105 $yAm;  pcz 3.995 $yAm $gB               ;# b (A) -> track A
utfa::poly $gB_ $yBm 5.335; pcz 0.855 $yBm $gB_              ;# b' (B) -> track B
utfa::poly $gA_ $yAm 5.335; pcz $gA_ $yAm $gA_               ;# a' (A) -> track A
pcz 2.185 $yAm $gQ                                           ;# q/x (A) -> track A
pcz 2.665 $yBm $gP                                           ;# p/y (B) -> track B
utfa::poly $gC_ 2.92 5.335                                   ;# c' (CIN): contact in row S
utfa::poly $gIS [expr {$pSb - 0.13}] 5.335                  ;# isum
# COUT inverter input: contact in row C's channel, between the COUT link and q
utfa::pc 1.82 [mid $yCB] $gIC
# c' and z onto the CIN track, isum onto the SUMB wall
pcz 0.39 [mid $yMid] $gC_
pcz $gz [mid $yMid] $gz
utfa::pc 3.605 4.275 $gIS

# ---- row C contacts and li1
set nT [expr {$nC1 - 0.23}]   ;# row C n contacts at the band top (to the channel)
set nB [expr {$nC0 + 0.06}]   ;# ... at the band bottom (GND, to the rail)
set pB [expr {$pC0 + 0.06}]   ;# row C p contacts at the band bottom (to the channel)
set pT [expr {$pC1 - 0.23}]   ;# ... at the band top (VPWR, to the strap)
# GND: n contacts down to the VGND strap; VPWR: p contacts up to the VPWR strap
foreach x [list $cG1 $cG2] {
    nc $x $nB;  utfa::li $x 0.0 [expr {$nB + 0.25}]
    pcn $x $pT; utfa::li $x [expr {$pT - 0.08}] [hi $ySC]
}
# COUT: n drain, p drain (two cuts up the taller p device); the link is the COUT pin
nc $cCOUT [expr {$nCi - 0.23}]
pcn $cCOUT $pB; pcn $cCOUT [expr {$pB + 0.34}]
utfa::li $cCOUT [expr {$nCi - 0.31}] [hi $ySC]
# COUTB: the wall joins n and p drains, the strap runs to the inverter's poly contact
nc $cCB $nT; pcn $cCB $pB
utfa::li $cCB [expr {$nT - 0.08}] [expr {$pB + 0.25}]
utfa::lih 1.82 $cCB [lo $yCB] [hi $yCB]
# X: arcs on both sides of the a|b pair, the n one low, the p one high
foreach x [list $cX1 $cX2] {
    nc $x $nT;  utfa::li $x [expr {$nT - 0.08}] [hi $yXn]
    pcn $x $pB; utfa::li $x [lo $yXp] [expr {$pB + 0.25}]
}
utfa::lih $cX1 $cX2 [lo $yXn] [hi $yXn]
utfa::lih $cX1 $cX2 [lo $yXp] [hi $yXp]
# VPWR strap of row C
utfa::rect locali [expr {$cG1 - 0.085}] [lo $ySC] 4.50 [hi $ySC]

# ---- zone: the A and B tracks become the pins in the empty left part of row C
utfa::rect locali 0.515 [lo $yB] [expr {$gA + 0.165}] [hi $yB]
utfa::rect locali 0.175 [lo $yA] 4.16 [hi $yA]
utfa::li 0.60 0.255 [hi $yB]
utfa::li 0.26 0.255 [hi $yA]
# VPWR bar at the right end: both straps to the rail. It keeps 0.1 off the edge (kit cells' li1
# sits 0.085 inside theirs) but for a stub meeting the kit's rail strap.
utfa::rect locali 4.33 [lo $ySC] 4.50 [hi $ySS]
utfa::rect locali 4.33 2.635 $W 2.805
utfa::rect viali 4.33 2.635 4.50 2.805

# ---- row S contacts and li1
set sB [expr {$pS0 + 0.06}]   ;# row S p contacts at the band bottom (VPWR, to the strap)
set sT [expr {$pS1 - 0.23}]   ;# ... at the band top (to the channel)
set tB [expr {$nS0 + 0.06}]   ;# row S n contacts at the band bottom (to the channel)
set tT [expr {$nS1 - 0.23}]   ;# ... at the band top (GND, to the rail)
utfa::rect locali 0.175 [lo $ySS] 4.50 [hi $ySS]
foreach x [list $sG0 $sG2 $sG4] {
    pcn $x $sB; utfa::li $x [lo $ySS] [expr {$sB + 0.25}]
    nc $x $tT;  utfa::li $x [expr {$tT - 0.08}] 5.44
}
# Z: arcs over the middle GND, p high and n low
foreach x [list $sZ1 $sZ3] {
    pcn $x $sT; utfa::li $x [expr {$sT - 0.08}] [hi $yHi]
    nc $x $tB;  utfa::li $x [lo $yLo] [expr {$tB + 0.25}]
}
utfa::lih $sZ1 $sZ3 [lo $yHi] [hi $yHi]
utfa::lih $sZ1 $sZ3 [lo $yLo] [hi $yLo]
# SUMB: p and n drains run over the stack to a wall at the SUM inverter's poly contact
pcn $sSB $sT; utfa::li $sSB [expr {$sT - 0.08}] [hi $yHi]
nc $sSB $tB;  utfa::li $sSB [lo $yLo] [expr {$tB + 0.25}]
utfa::lih $sSB 3.605 [lo $yHi] [hi $yHi]
utfa::lih $sSB 3.605 [lo $yLo] [hi $yLo]
utfa::li 3.605 [lo $yHi] [hi $yLo]
# SUM: p drain, n drain; the link is the SUM pin
pcn $sSUM $sT; pcn $sSUM [expr {$sT + 0.34}]
nc $sSUM 4.795
utfa::li $sSUM [expr {$sT - 0.08}] 5.045
# CIN: the middle track from its pin at the left end to z
utfa::rect locali 0.175 [lo $yMid] [expr {$gz + 0.165}] [hi $yMid]
utfa::li 0.26 3.53 4.72

# ---- pins (spec pin order: inputs, outputs, VGND VNB VPB VPWR)
utfa::pin A 1 input 0.175 1.0 0.345 1.4
utfa::pin B 2 input 0.515 1.0 0.685 1.4
utfa::pin CIN 3 input 0.175 3.9 0.345 4.3
utfa::pin COUT 4 output [expr {$cCOUT - 0.085}] 0.9 [expr {$cCOUT + 0.085}] 1.3
utfa::pin SUM 5 output [expr {$sSUM - 0.085}] 4.0 [expr {$sSUM + 0.085}] 4.4
utfa::supplies 6

# Implants reach the cell edges (as the kit's: PSDM and HVTP over the whole p band near the edges);
# inside, PSDM keeps 0.11 off the zone's and row S's poly contacts (licon.9) and NPC covers the
# poly-contact rows but no diffusion.
utfa::finish $::utfa_out {
    NSDM {0 -0.19 W 1.01  0 4.43 W 5.63}
    PSDM {0 1.36 W 2.195  1.23 2.195 2.215 2.535  0 2.925 W 3.76  3.28 3.76 4.215 4.08
          0 1.36 0.66 3.925  4.19 1.36 W 4.085}
    HVTP {0 1.25 W 4.19}
    NPC  {0 0.975 W 1.345  0 2.205 1.255 2.49  2.19 2.205 W 2.49  0 2.49 W 2.915
          0 3.935 3.42 4.465  3.40 4.09 3.845 4.46}
}
