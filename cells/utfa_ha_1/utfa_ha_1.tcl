# utfa_ha_1: half adder on the double-height template, painted by Magic Tcl.
# Bottom row: nand2(A,B) -> MAJB and the COUT inverter. Top row: oai21 -> SUMB = !((A|B)&MAJB)
# and the SUM inverter. A, B and MAJB gates run the full height, so each input has one poly
# column serving both rows; A and B take their contacts in the top row, MAJB in the bottom.
# Needs ::utfa_root (project) and ::utfa_out (output folder); see flow/paint.tcl.
source [file join $::utfa_root tech utfa_draw.tcl]
utfa::begin utfa_ha_1 6 [file join $::utfa_root spec utfa_spec.tcl]
utfa::rails

# Contact columns k0..k4 and gate columns: A, B, MAJB (full height), SB (top row only).
# Pitch 0.44 by default; 0.54 around MAJB and SB, whose contacts sit beside the gate.
lassign {0.435 0.875 1.365 1.905 2.395} k0 k1 k2 k3 k4
lassign {0.655 1.095 1.635 2.175} gA gB gM gS
# Device bands (W: n 0.65, p 1.0) and poly-contact heights, mirrored about mid-height.
lassign {0.235 0.885} bn0 bn1
lassign {1.485 2.485} bp0 bp1
lassign {2.955 3.955} tp0 tp1
lassign {4.555 5.205} tn0 tn1
set yb 1.16 ;# bottom-row poly contacts
set yt 4.28 ;# top-row poly contacts

utfa::pwell -0.085 1.0
utfa::pwell 4.44 5.525

# Bottom row: MAJB A N1 B VGND MAJB' COUT (n) / VPWR A MAJB B VPWR MAJB' COUT (p)
utfa::strip n $bn0 $bn1 [list $k0 $k1 $k2 $k3] [list $gA $gB $gM]
utfa::strip p $bp0 $bp1 [list $k0 $k1 $k2 $k3] [list $gA $gB $gM]
# Top row: M A SUMB B M MAJB' VGND SB SUM (n) / VPWR A P B SUMB MAJB' VPWR SB SUM (p)
utfa::strip p $tp0 $tp1 [list $k0 $k1 $k2 $k3 $k4] [list $gA $gB $gM $gS]
utfa::strip n $tn0 $tn1 [list $k0 $k1 $k2 $k3 $k4] [list $gA $gB $gM $gS]

foreach g [list $gA $gB $gM] { utfa::poly $g 0.105 5.335 }
utfa::poly $gS 2.825 5.335

# --- bottom row wiring
utfa::dcont n $k0 0.335 0.845                   ;# MAJB
utfa::dcont n $k2 0.335 0.505                   ;# VGND
utfa::li $k2 0.0 0.585
utfa::dcont p $k0 1.525 2.375                   ;# VPWR
utfa::li $k0 1.56 2.72
utfa::dcont p $k1 1.525 2.375                   ;# MAJB
utfa::dcont p $k2 1.575 2.425                   ;# VPWR
utfa::li $k2 1.575 2.72
utfa::dcont n $k3 0.335 0.845                   ;# COUT
utfa::dcont p $k3 1.525 2.375
utfa::li $k3 0.255 2.455
# MAJB: n drain, p drain and the MAJB poly contact on one strap between the bands
utfa::pc [expr {$gM - 0.12}] $yb $gM
utfa::li $k0 0.255 1.245
utfa::li $k1 1.075 2.455
utfa::lih $k0 [expr {$gM - 0.12}] 1.075 1.245

# --- top row wiring
utfa::dcont p $k0 3.015 3.525                   ;# VPWR
utfa::li $k0 2.72 3.605
utfa::dcont p $k2 3.055 3.565                   ;# SUMB
utfa::dcont p $k3 3.015 3.185                   ;# VPWR
utfa::li $k3 2.72 3.185
utfa::dcont p $k4 3.065 3.915                   ;# SUM
utfa::dcont n $k0 4.85 5.02                     ;# M
utfa::dcont n $k1 4.595 4.765                   ;# SUMB
utfa::dcont n $k2 4.85 5.02                     ;# M
utfa::dcont n $k3 4.85 5.02                     ;# VGND
utfa::li $k3 4.77 5.44
utfa::dcont n $k4 4.595 5.105                   ;# SUM
utfa::li $k4 2.985 5.185
# M: the two drains of the A||B pull-down, joined on the outer side of the n band
utfa::li $k0 4.77 5.185
utfa::li $k2 4.77 5.185
utfa::lih $k0 $k2 5.015 5.185
# SUMB: n drain (k1), p drain (k2) and the SUM inverter's gate on a strap inside the p band
utfa::li $k1 3.435 4.845
utfa::lih $k1 [expr {$gS - 0.12}] 3.435 3.605
utfa::pc [expr {$gS - 0.12}] $yt $gS
utfa::li [expr {$gS - 0.12}] 3.435 4.365
# Inputs: poly contacts in the top row, each pin reaching down to a second met1 track
utfa::pc [expr {$gA - 0.12}] $yt $gA
utfa::li [expr {$gA - 0.12}] 3.825 4.365
utfa::pc [expr {$gB + 0.12}] $yt $gB
utfa::li [expr {$gB + 0.12}] 3.825 4.365

# --- pins (spec pin order: inputs, outputs, VGND VNB VPB VPWR)
utfa::pin A 1 input [expr {$gA - 0.205}] 3.825 [expr {$gA - 0.035}] 4.365
utfa::pin B 2 input [expr {$gB + 0.035}] 3.825 [expr {$gB + 0.205}] 4.365
utfa::pin COUT 3 output [expr {$k3 - 0.085}] 0.255 [expr {$k3 + 0.085}] 2.455
utfa::pin SUM 4 output [expr {$k4 - 0.085}] 2.985 [expr {$k4 + 0.085}] 5.185
utfa::supplies 5

utfa::finish $::utfa_out {
    NSDM {0 -0.19 W 1.015  0 4.425 W 5.63}
    PSDM {0 1.355 W 4.085}
    HVTP {0 1.25 W 4.19}
    NPC  {0 0.975 W 1.345  0 4.095 W 4.465}
}
