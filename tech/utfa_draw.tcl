# Utfa drawing primitives for Magic Tcl: every cell script paints through these procs,
# so a change of template is one edit here. Lengths in microns; the template's numbers
# come from spec/utfa_spec.tcl, the process rules below are sky130A's (kit tech file).
namespace eval utfa {
    variable spec
    variable cell ""
    variable width 0
    # x offset added to every box the procs paint or label (utfa::at): a stage drawn at X0
    variable dx 0
    # sky130A rules used when placing shapes (um)
    variable R [dict create \
        cont 0.17  cont_space 0.17  diff_encl 0.06  gate_cont 0.055  poly_w 0.15 \
        endcap 0.13  pc_pad_x 0.05  pc_pad_y 0.08  li_w 0.17  li_ext 0.08  mcon_encl 0.06 \
        poly_space 0.21  diff_end 0.04  sd_ext 0.25  poly_diff 0.075]
}

proc utfa::rule {name} { variable R; dict get $R $name }
proc utfa::t {key} { variable spec; dict get $spec template $key }
proc utfa::grid {v} { expr {round($v / 0.005) * 0.005} }
# Magic's box at X0 Y0 X1 Y1 on the grid, shifted by the current x offset.
proc utfa::xbox {x0 y0 x1 y1} {
    variable dx
    box [grid [expr {$x0 + $dx}]] [grid $y0] [grid [expr {$x1 + $dx}]] [grid $y1]
}
proc utfa::rect {layer x0 y0 x1 y1} {
    xbox $x0 $y0 $x1 $y1
    paint $layer
}

# Run SCRIPT in the caller with every painted or labelled x shifted by X0 (a repeated stage).
proc utfa::at {x0 script} {
    variable dx
    set old $dx; set dx $x0
    set rc [catch {uplevel 1 $script} r opts]
    set dx $old
    return -options $opts $r
}

# Start a new cell of WIDTH sites. The spec dict is read from the project's spec file.
proc utfa::begin {name sites specfile} {
    variable spec; variable cell; variable width
    uplevel #0 [list source $specfile]
    set spec $::utfa_spec
    set cell $name
    set width [expr {$sites * [t site_width]}]
    drc off
    cellname rename (UNNAMED) $name
    units microns
    snap internal
    foreach t {scnfet scpfethvt} { tech unlock $t }
}

# Rails: met1 rails of the spec's width centred on each rail height, a li1 strap under each
# (as the kit's cells have, so abutting kit cells continue them) joined by mcons on the li1
# track grid; nwell over the spec's band, extended past the cell edges as the kit does.
proc utfa::rails {} { rails_strapped {VGND VPWR} }

# utfa::rails with the li1 strap (and its mcons) only under the rails of the nets in STRAPPED:
# a cell that routes li1 across a rail connects that rail's contacts to it by its own li1.
proc utfa::rails_strapped {strapped} {
    variable width
    set hw [expr {[t rail_width] / 2.0}]
    foreach {net y} [t rails] {
        rect metal1 0 [expr {$y - $hw}] $width [expr {$y + $hw}]
        if {$net ni $strapped} continue
        rect locali 0 [expr {$y - 0.085}] $width [expr {$y + 0.085}]
        for {set x [t li1_track_offset]} {$x < $width} {set x [expr {$x + [t li1_track_pitch]}]} {
            rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }
    lassign [t nwell_band] n0 n1
    rect nwell -0.19 $n0 [expr {$width + 0.19}] $n1
}

# A single licon of KIND (ndiffc, pdiffc, polycont) centred at X with its bottom at Y0.
proc utfa::cut {kind x y0} {
    set h [expr {[rule cont] / 2.0}]
    rect $kind [expr {$x - $h}] $y0 [expr {$x + $h}] [expr {$y0 + [rule cont]}]
}

# pwell under the n devices of a row band (for the VNB body label)
proc utfa::pwell {y0 y1} {
    variable width
    rect pwell 0 $y0 $width $y1
}

# One transistor strip: diffusion from contact column XS(0) to XS(end), gates between them.
# KIND n|p; GATES: x centres of the gates (one between each pair of contact columns).
proc utfa::strip {kind y0 y1 xs gates} {
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set fet  [expr {$kind eq "n" ? "scnfet" : "scpfethvt"}]
    set e [expr {[rule cont] / 2.0 + [rule diff_encl]}]
    rect $diff [expr {[lindex $xs 0] - $e}] $y0 [expr {[lindex $xs end] + $e}] $y1
    set hw [expr {[rule poly_w] / 2.0}]
    foreach g $gates { rect $fet [expr {$g - $hw}] $y0 [expr {$g + $hw}] $y1 }
}

# ---- Device chains: devices sharing diffusion, laid out from an ordered list ----
# SEQ alternates the nets of the diffusion nodes and the gates between them, left to right:
# {net0 gate1 net1 gate2 ... netN}. A node net "-" is a series node with no contact, so its two gates
# close up to the poly spacing; "=NAME" is one with no contact that keeps the contacted pitch (the
# other strip of the row contacts its node there, on the same gate columns). A gate entry is a name,
# or {name y0 y1} for a device whose diffusion spans y0..y1 instead of BAND (a wider or narrower
# device): past a width step the next gate moves out so the wider diffusion keeps the source/drain
# length past its gate and the poly-to-diffusion spacing to the next gate (poly.7, poly.4 of the kit
# decks), and the contact column sits in the middle of the widened pitch.
# X0: the first node's contact column. KIND n|p. AT: the gate columns of the row's other strip, to
# share them (each pitch at least this strip's own). Paints diffusion and the gates; poly beyond the
# band, contacts and wiring are the caller's. Returns {nodes {{x net} ...} gates {{x name y0 y1} ...}}.
proc utfa::chain {kind x0 band seq {at {}}} {
    if {[llength $seq] % 2 != 1} { error "utfa::chain: SEQ must alternate nodes and gates: $seq" }
    lassign $band b0 b1
    set hw [expr {[rule poly_w] / 2.0}]
    set ng [expr {[rule cont] / 2.0 + [rule gate_cont] + $hw}]          ;# contact column to gate centre
    set open [expr {[rule poly_w] + [rule poly_space]}]                   ;# gate pitch over an open node
    set wide [expr {$hw + [rule sd_ext] + [rule poly_diff] + $hw}]       ;# gate to next gate past a step
    set end [expr {[rule cont] / 2.0 + [rule diff_end]}]                 ;# contact column to diffusion end
    set gates {}; set nodes [list [list $x0 [lindex $seq 0]]]
    set prev ""
    foreach {g net} [lrange $seq 1 end] {
        lassign [concat $g $b0 $b1] name y0 y1
        set ext [list $y0 $y1]
        if {$prev eq ""} {
            set gx [expr {$x0 + $ng}]
            if {[llength $at] && abs([lindex $at 0] - $gx) > 1e-6} { error "utfa::chain: first gate at [lindex $at 0], not $gx" }
        } else {
            set lastnet [lindex $nodes end 1]
            set step [expr {$lastnet eq "-" ? $open : 2 * $ng}]
            if {$ext ne [lindex $prev 1]} {
                if {$lastnet eq "-"} { error "utfa::chain: devices of different widths across open node: $seq" }
                set step [expr {max($step, $wide)}]
            }
            set gx [expr {[lindex $prev 0] + $step}]
            if {[llength $at]} {
                set want [lindex $at [llength $gates]]
                if {$want < $gx - 1e-6} { error "utfa::chain: gate $name at $want, less than $step past the last" }
                set gx $want
            }
            # the node between the two gates: in the middle (on the 5 nm grid, to the left)
            lset nodes end 0 [expr {floor(([lindex $prev 0] + $gx) / 2.0 / 0.005 + 1e-6) * 0.005}]
        }
        lappend gates [list $gx $name $y0 $y1]
        lappend nodes [list [expr {$gx + ($net eq "-" ? $open / 2.0 : $ng)}] $net]
        set prev [list $gx $ext]
    }
    set steps [chain_paint $kind $b0 $b1 $gates $nodes $end]
    return [dict create nodes $nodes gates $gates steps $steps]
}

# Diffusion of a chain: the band from end to end, and each device of another width its own rectangle
# reaching the source/drain length past its gate, or to the chain's end past an end device. Returns
# the x of each width step, where such a rectangle meets the band inside the chain (implant hints
# follow the diffusion there).
proc utfa::chain_paint {kind b0 b1 gates nodes end} {
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set fet  [expr {$kind eq "n" ? "scnfet" : "scpfethvt"}]
    set xa [expr {[lindex $nodes 0 0] - $end}]
    set xb [expr {[lindex $nodes end 0] + $end}]
    rect $diff $xa $b0 $xb $b1
    set sd [expr {[rule poly_w] / 2.0 + [rule sd_ext]}]
    set last [expr {[llength $gates] - 1}]
    set steps {}
    foreach g $gates i [lsearch -all $gates *] {
        lassign $g gx name y0 y1
        if {$y0 != $b0 || $y1 != $b1} {
            set l [expr {$i == 0 ? $xa : max($xa, $gx - $sd)}]
            set r [expr {$i == $last ? $xb : min($xb, $gx + $sd)}]
            rect $diff $l $y0 $r $y1
            if {$l > $xa} { lappend steps $l }
            if {$r < $xb} { lappend steps $r }
        }
        gate $fet $gx $y0 $y1
    }
    return $steps
}

# The x of a chain's gates or nodes (utfa::chain's result CH; WHAT gates|nodes), left to right.
proc utfa::chain_xs {ch what} { lmap e [dict get $ch $what] { lindex $e 0 } }

# A device folded into FINGERS parallel fingers of gate GATE between nets A and B, as a chain list
# (A GATE B GATE A ...): an x2 or x4 output stage drawn by utfa::chain.
proc utfa::fold {a gate b fingers} {
    set seq [list $a]
    for {set i 0} {$i < $fingers} {incr i} { lappend seq $gate [expr {$i % 2 ? $a : $b}] }
    return $seq
}

# Poly column at X from Y0 to Y1 (extend past the diffusion by the end cap yourself).
proc utfa::poly {x y0 y1} {
    set hw [expr {[rule poly_w] / 2.0}]
    rect poly [expr {$x - $hw}] $y0 [expr {$x + $hw}] $y1
}

# A column of diffusion contacts at X filling Y0..Y1 (the contact cuts' extent), with li1
# over them extended by li_ext above and below (li.5).
proc utfa::dcont {kind x y0 y1} {
    set c [expr {$kind eq "n" ? "ndiffc" : "pdiffc"}]
    set s [rule cont]; set p [expr {$s + [rule cont_space]}]
    set n [expr {max(1, int(floor(($y1 - $y0 - $s) / $p + 1e-6)) + 1)}]
    set off [expr {($y1 - $y0 - $s - ($n - 1) * $p) / 2.0}]
    for {set i 0} {$i < $n} {incr i} {
        set yy [expr {$y0 + $off + $i * $p}]
        rect $c [expr {$x - $s/2}] $yy [expr {$x + $s/2}] [expr {$yy + $s}]
    }
    set e [rule li_ext]
    li $x [expr {$y0 + $off - $e}] [expr {$y0 + $off + ($n-1)*$p + $s + $e}]
}

# Vertical li1 of the standard width centred on X.
proc utfa::li {x y0 y1} {
    set hw [expr {[rule li_w] / 2.0}]
    rect locali [expr {$x - $hw}] $y0 [expr {$x + $hw}] $y1
}

# Horizontal li1 strap between x centres X0 and X1 at Y0..Y1
proc utfa::lih {x0 x1 y0 y1} {
    set hw [expr {[rule li_w] / 2.0}]
    rect locali [expr {$x0 - $hw}] $y0 [expr {$x1 + $hw}] $y1
}

# Poly contact centred at (X, Y) with its poly pad (joining the gate column at GX) and li1.
proc utfa::pc {x y gx} {
    set h [expr {[rule cont] / 2.0}]
    set px [rule pc_pad_x]; set py [rule pc_pad_y]
    rect poly [expr {min($x - $h - $px, $gx - 0.075)}] [expr {$y - $h - $py}] \
              [expr {max($x + $h + $px, $gx + 0.075)}] [expr {$y + $h + $py}]
    rect polycont [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    li $x [expr {$y - $h - [rule li_ext]}] [expr {$y + $h + [rule li_ext]}]
}

# li1-met1 via (mcon) centred at (X, Y) with its met1 landing.
proc utfa::mcon {x y} {
    set h 0.085; set e [rule mcon_encl]
    rect viali [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect metal1 [expr {$x - $h - 0.03}] [expr {$y - $h - $e}] [expr {$x + $h + 0.03}] [expr {$y + $h + $e}]
}

# Label a signal pin on li1 at the box X0 Y0 X1 Y1 (inside its li1) as port INDEX.
proc utfa::pin {name index dir x0 y0 x1 y1} {
    xbox $x0 $y0 $x1 $y1
    label $name FreeSans 0.2 0 0 0 c locali
    port make $index
    port $name class $dir
    port $name use signal
}

# Supply and body labels: VGND on both outer rails (one port), VPWR at mid-height,
# VPB on the nwell, VNB on each pwell. Port indices follow the spec's pin order.
proc utfa::supplies {first} {
    variable width
    set x0 0.145; set x1 0.315
    set idx [dict create]
    foreach net {VGND VNB VPB VPWR} { dict set idx $net $first; incr first }
    foreach {net y} [t rails] {
        box $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
        label $net FreeSans 0.2 0 0 0 c metal1
        port make [dict get $idx $net]
    }
    lassign [t nwell_band] n0 n1
    set ym [expr {($n0 + $n1) / 2.0}]
    box $x0 [expr {$ym - 0.6}] $x1 [expr {$ym - 0.43}]
    label VPB FreeSans 0.2 0 0 0 c nwell
    port make [dict get $idx VPB]
    foreach y [list 0.0 [t cell_height]] {
        box $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
        label VNB FreeSans 0.2 0 0 0 c pwell
        port make [dict get $idx VNB]
    }
    foreach {net use} {VGND ground VNB ground VPB power VPWR power} {
        port $net class bidirectional
        port $net use $use
    }
}

# Boundary, LEF properties and implant hints reaching the cell edges (so abutting kit
# cells see no implant notches), then write the .mag and the GDS from this same run
# (mask hints do not survive a .mag reload).
proc utfa::finish {outdir hints} {
    variable cell; variable width
    # Magic reads these properties in the current units (microns).
    property FIXED_BBOX "0 0 $width [t cell_height]"
    property LEFclass CORE
    property LEFsite [t site_name]
    property LEFsymmetry [t macro_symmetry]
    foreach {layer rects} $hints {
        set s {}
        foreach v $rects { lappend s [grid [expr [string map [list W $width] $v]]] }
        property MASKHINTS_$layer [join $s " "]
    }
    select top cell
    # Save by name inside OUTDIR: `save PATH` would rename the cell to the path.
    cd $outdir
    save $cell
    gds write $cell.gds
}

# lo / hi / middle of a {y0 y1} pair
proc utfa::lo {l} { lindex $l 0 }
proc utfa::hi {l} { lindex $l 1 }
proc utfa::mid {l} { expr {([lindex $l 0] + [lindex $l 1]) / 2.0} }
# A 0.15 gate of FET centred at X from Y0 to Y1.
proc utfa::gate {fet x y0 y1} { rect $fet [expr {$x - 0.075}] $y0 [expr {$x + 0.075}] $y1 }
# A poly contact centred on a li1 track at (X, Y): pad 0.05 beside / 0.08 above and below the
# licon, joining the gate column at GX.
proc utfa::pctrack {x y gx} {
    rect poly [expr {min($x - 0.135, $gx - 0.075)}] [expr {$y - 0.165}] \
              [expr {max($x + 0.135, $gx + 0.075)}] [expr {$y + 0.165}]
    cut polycont $x [expr {$y - 0.085}]
}

# Short names for cell scripts that place shapes by hand, defined in the caller's (global)
# namespace: lo/hi of a {y0 y1} pair, gate (a 0.15 gate of FET centred at X), nc/pcn (n / p
# diffusion contact at X, bottom Y0), L (vertical li1), R (any rect), pcon (poly contact centred at
# X Y with its poly pad PX beyond it in x and PY in y), mcon (li1-met1 cut alone, onto a rail).
proc utfa::shorthands {} {
    foreach p {lo hi gate} { interp alias {} ::$p {} ::utfa::$p }
    uplevel #0 {
        proc nc {x y0} { utfa::cut ndiffc $x $y0 }
        proc pcn {x y0} { utfa::cut pdiffc $x $y0 }
        proc L {x y0 y1} { utfa::li $x $y0 $y1 }
        proc R {layer x0 y0 x1 y1} { utfa::rect $layer $x0 $y0 $x1 $y1 }
        proc pcon {x y px py} {
            R polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            R poly [expr {$x - 0.085 - $px}] [expr {$y - 0.085 - $py}] [expr {$x + 0.085 + $px}] [expr {$y + 0.085 + $py}]
        }
        proc mcon {x y} { R viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}] }
    }
}

# Plain (non-port) li1 labels naming internal nets, so the extracted netlist carries them (the
# swing report probes pass nodes by name): NAMES is a flat list of name x y (a point on the net's li1).
proc utfa::labels {names} {
    foreach {name x y} $names {
        xbox [expr {$x - 0.06}] [expr {$y - 0.06}] [expr {$x + 0.06}] [expr {$y + 0.06}]
        label $name FreeSans 0.1 0 0 0 c locali
    }
}

# Implant hints (utfa::finish's layer -> flat x0 y0 x1 y1 list) of a stage WIDTH wide at X0: W in an
# x stands for WIDTH, every x is shifted by X0.
proc utfa::shift_hints {x0 width hints} {
    set out [dict create]
    dict for {layer rects} $hints {
        set s {}
        foreach {a b c d} [string map [list W $width] $rects] {
            lappend s [expr "$a + $x0"] $b [expr "$c + $x0"] $d
        }
        dict set out $layer $s
    }
    return $out
}

# Several hint dicts (one per stage) as one, for utfa::finish.
proc utfa::hints_join {args} {
    set all [dict create]
    foreach h $args { dict for {layer rects} $h { dict lappend all $layer {*}$rects } }
    return $all
}

# ---- The 28T mirror full-adder stage (10 sites), as utfa_fa_mirror_1 is drawn; a cell paints it
# with utfa::mirror_fa_stage X0 between its rails and its pins (utfa::mirror_fa_pins).
# Bottom row C: carry stage -> COUTB and the COUT inverter:
#   COUT | icout | GND | q | s | p | COUTB | CIN | X | a | GND | b | X      (n; p the same with VPWR)
# Top row S: sum stage -> SUMB and the SUM inverter:
#   GND | c' | Z | b' | GND | a' | Z | CO | SUMB | x | s1 | y | s2 | z | GND | isum | SUM
# Only li1 and poly route (pins on li1), so the floorplan is built around three ideas:
# - Full-height gate columns: icout/CO (COUTB), q/x (A), p/y (B), CIN/z (CIN) serve both rows, so
#   COUTB crosses the rail in poly and the inputs need no li1 between the rows there.
# - The VPWR rail has no li1 strap (paint the rails with utfa::rails_strapped {VGND}): each row's
#   VPWR contacts join a li1 strap hugging its p band, and one bar at the right edge ties both
#   straps to the rail. The zone between the straps carries two free li1 tracks: B (lower: b', p/y,
#   a) and A (upper: a', q/x, b); they run left into the empty left part of row C, where they
#   become the A and B pins.
# - Row S's channel carries CIN (c' to z; its pin at the left end) between the Z arcs / SUMB layers;
#   SUMB reaches the SUM inverter by a wall at isum, so no li1 crosses it. Row C's channel holds the
#   X arcs, the COUTB wall and COUTB's strap to the COUT inverter.
# The COUT inverter's p device grows past its core band, the SUM inverter's into row S's channel.
# Series orders (a CDL follows): COUTB-p(B)-s-q(A)-GND and SUMB-x(A)-s1-y(B)-s2-z(CIN)-GND.

# The stage's geometry (local x, um) as a dict of name -> value; the drawing procs unpack it.
proc utfa::mirror_geom {} {
    set W [expr {10 * [t site_width]}]
    set WnC 0.42; set WnS 0.42   ;# n core widths (the kit's least nfet_01v8 width)
    # p core widths, 0.5 rather than the 0.585 the bands once took: less input capacitance and energy
    # for delay the cell has to spare (issue 13). Row C's band gives up its top, row S's its bottom,
    # so each row's contacts keep their distance to the zone's tracks.
    set WpC 0.5; set WpS 0.5
    set WnI 0.45; set WpI 0.65   ;# COUT inverter (its output delay has the most to spare)
    # x of contact columns and gates, row C then row S
    lassign {1.48 1.765 2.0 2.24 2.605 2.845 3.085 3.30 3.515 3.73 3.945 4.16} \
        cCOUT gIC cG1 gQ gP cCB gCI cX1 gA cG2 gB cX2
    lassign {0.26 0.475 0.69 0.905 1.12 1.335 1.55 1.765 2.0 2.24 2.605 3.085 3.30 3.73 3.945} \
        sG0 gC_ sZ1 gB_ sG2 gA_ sZ3 gCO sSB gx gy gz sG4 gIS sSUM
    # y of the bands (row C bottom, row S top)
    set nC0 0.235; set nC1 [expr {$nC0 + $WnC}]; set nCi [expr {$nC0 + $WnI}]   ;# icout n top
    set pC0 1.485; set pC1 [expr {$pC0 + $WpC}]; set pCi [expr {$pC0 + $WpI}]   ;# icout p top
    set pS1 3.635; set pS0 [expr {$pS1 - $WpS}]; set pSi 3.955                  ;# isum p top
    set pSb 3.235                                                   ;# isum p bottom (clears b's pad)
    set nS1 5.205; set nS0 [expr {$nS1 - $WnS}]; set nSi 4.555      ;# isum n bottom
    # li1 levels
    set yXn  {0.715 0.885}    ;# Xn arc (row C, low)
    set yXp  {1.415 1.585}    ;# Xp arc (row C, high)
    set yCB  {1.075 1.245}    ;# COUTB strap to the COUT inverter's poly contact
    set ySC  {1.965 2.135}    ;# row C VPWR strap
    set yB   {2.305 2.475}    ;# zone track B
    set yA   {2.645 2.815}    ;# zone track A
    set ySS  {2.985 3.155}    ;# row S VPWR strap
    set yHi  {3.695 3.865}    ;# row S high layer: Zp arc, SUMB (p side)
    set yMid {4.035 4.205}    ;# row S middle: CIN
    set yLo  {4.375 4.545}    ;# row S low layer: Zn arc, SUMB (n side)
    # contact rows: row C n top/bottom, row C p bottom/top, row S p bottom/top, row S n bottom/top
    set nT [expr {$nC1 - 0.23}]; set nB [expr {$nC0 + 0.06}]
    set pB [expr {$pC0 + 0.06}]; set pT [expr {$pC1 - 0.23}]
    set sB [expr {$pS0 + 0.06}]; set sT [expr {$pS1 - 0.23}]
    set tB [expr {$nS0 + 0.06}]; set tT [expr {$nS1 - 0.23}]
    set e 0.125 ;# diffusion past an end contact's centre (0.04 beside it, 0.06 above/below)
    return [concat {*}[lmap v [info locals] {list $v [set $v]}]]
}

# Diffusion and gates: core bands, the inverters taller or grown (icout n WnI, p WpI; isum p 0.72 into
# row S's channel, n 0.65).
proc utfa::mirror_devices {} {
    set g [mirror_geom]; dict with g {}
    rect ndiff [expr {$cCOUT - $e}] $nC0 [expr {$cX2 + $e}] $nC1
    rect ndiff [expr {$cCOUT - $e}] $nC0 [expr {$gIC + 0.325}] $nCi
    rect pdiff [expr {$cCOUT - $e}] $pC0 [expr {$cX2 + $e}] $pC1
    rect pdiff [expr {$cCOUT - $e}] $pC0 [expr {$gIC + 0.325}] $pCi
    rect pdiff [expr {$sG0 - $e}] $pS0 [expr {$sG4 + $e}] $pS1
    rect pdiff [expr {$gIS - 0.325}] $pSb [expr {$sSUM + 0.145}] $pSi
    rect ndiff [expr {$sG0 - $e}] $nS0 [expr {$sSUM + $e}] $nS1
    rect ndiff [expr {$gIS - 0.325}] $nSi [expr {$sSUM + 0.145}] $nS1
    gate scnfet $gIC $nC0 $nCi
    gate scpfethvt $gIC $pC0 $pCi
    foreach x [list $gQ $gP $gCI $gA $gB] { gate scnfet $x $nC0 $nC1; gate scpfethvt $x $pC0 $pC1 }
    foreach x [list $gC_ $gB_ $gA_ $gCO $gx $gy $gz] { gate scpfethvt $x $pS0 $pS1; gate scnfet $x $nS0 $nS1 }
    gate scpfethvt $gIS $pSb $pSi
    gate scnfet $gIS $nSi $nS1
}

# Poly: full-height columns, row-only gates, and the pads of the poly contacts.
proc utfa::mirror_poly {} {
    set g [mirror_geom]; dict with g {}
    foreach x [list $gIC $gQ $gP $gCI] { poly $x 0.105 5.335 }
    set yBm [mid $yB]; set yAm [mid $yA]
    poly $gA 0.105 $yBm;  pctrack $gA $yBm $gA                 ;# a (B) -> track B
    poly $gB 0.105 $yAm;  pctrack 3.995 $yAm $gB               ;# b (A) -> track A
    poly $gB_ $yBm 5.335; pctrack 0.855 $yBm $gB_              ;# b' (B) -> track B
    poly $gA_ $yAm 5.335; pctrack $gA_ $yAm $gA_               ;# a' (A) -> track A
    pctrack 2.185 $yAm $gQ                                     ;# q/x (A) -> track A
    pctrack 2.665 $yBm $gP                                     ;# p/y (B) -> track B
    poly $gC_ 2.92 5.335                                       ;# c' (CIN): contact in row S
    poly $gIS [expr {$pSb - 0.13}] 5.335                      ;# isum
    # COUT inverter input: contact in row C's channel, between the COUT link and q
    pc 1.82 [mid $yCB] $gIC
    # c' and z onto the CIN track, isum onto the SUMB wall
    pctrack 0.39 [mid $yMid] $gC_
    pctrack $gz [mid $yMid] $gz
    pc 3.605 4.275 $gIS
}

# Row C's contacts and li1: GND down to the VGND strap, VPWR up to row C's VPWR strap, the COUT
# link, the COUTB wall and strap, the X arcs (n low, p high).
proc utfa::mirror_rowc {} {
    set g [mirror_geom]; dict with g {}
    foreach x [list $cG1 $cG2] {
        cut ndiffc $x $nB; li $x 0.0 [expr {$nB + 0.25}]
        # li1 0.08 past the contact on both sides in x (li.5), up into the strap, as the X arc
        # passes just under the contact
        cut pdiffc $x $pT; rect locali [expr {$x - 0.165}] $pT [expr {$x + 0.165}] [hi $ySC]
    }
    cut ndiffc $cCOUT [expr {$nCi - 0.23}]
    cut pdiffc $cCOUT $pB; cut pdiffc $cCOUT [expr {$pB + 0.34}]
    li $cCOUT [expr {$nCi - 0.31}] [hi $ySC]
    cut ndiffc $cCB $nT; cut pdiffc $cCB $pB
    li $cCB [expr {$nT - 0.08}] [expr {$pB + 0.25}]
    lih 1.82 $cCB [lo $yCB] [hi $yCB]
    foreach x [list $cX1 $cX2] {
        cut ndiffc $x $nT; li $x [expr {$nT - 0.08}] [hi $yXn]
        cut pdiffc $x $pB; li $x [lo $yXp] [expr {$pB + 0.25}]
    }
    lih $cX1 $cX2 [lo $yXn] [hi $yXn]
    lih $cX1 $cX2 [lo $yXp] [hi $yXp]
    rect locali [expr {$cG1 - 0.085}] [lo $ySC] 4.50 [hi $ySC]
}

# The zone: the A and B tracks and their pin columns in the empty left part of row C; the VPWR
# bar at the right end ties both straps to the rail. It keeps 0.1 off the edge (kit cells' li1
# sits 0.085 inside theirs) but for a stub meeting the kit's rail strap.
proc utfa::mirror_zone {} {
    set g [mirror_geom]; dict with g {}
    rect locali 0.515 [lo $yB] [expr {$gA + 0.165}] [hi $yB]
    rect locali 0.175 [lo $yA] 4.16 [hi $yA]
    li 0.60 0.255 [hi $yB]
    li 0.26 0.255 [hi $yA]
    rect locali 4.33 [lo $ySC] 4.50 [hi $ySS]
    rect locali 4.33 2.635 $W 2.805
    rect viali 4.33 2.635 4.50 2.805
}

# Row S's contacts and li1: VPWR strap, GND up to the rail, the Z arcs (p high, n low), SUMB's
# layers and wall to the SUM inverter, the SUM link, the CIN track and its pin column.
proc utfa::mirror_rows {} {
    set g [mirror_geom]; dict with g {}
    rect locali 0.175 [lo $ySS] 4.50 [hi $ySS]
    foreach x [list $sG0 $sG2 $sG4] {
        cut pdiffc $x $sB; li $x [lo $ySS] [expr {$sB + 0.25}]
        cut ndiffc $x $tT; li $x [expr {$tT - 0.08}] 5.44
    }
    foreach x [list $sZ1 $sZ3] {
        cut pdiffc $x $sT; li $x [expr {$sT - 0.08}] [hi $yHi]
        cut ndiffc $x $tB; li $x [lo $yLo] [expr {$tB + 0.25}]
    }
    lih $sZ1 $sZ3 [lo $yHi] [hi $yHi]
    lih $sZ1 $sZ3 [lo $yLo] [hi $yLo]
    cut pdiffc $sSB $sT; li $sSB [expr {$sT - 0.08}] [hi $yHi]
    cut ndiffc $sSB $tB; li $sSB [lo $yLo] [expr {$tB + 0.25}]
    lih $sSB 3.605 [lo $yHi] [hi $yHi]
    lih $sSB 3.605 [lo $yLo] [hi $yLo]
    li 3.605 [lo $yHi] [hi $yLo]
    cut pdiffc $sSUM $sT; cut pdiffc $sSUM [expr {$sT + 0.34}]
    cut ndiffc $sSUM 4.795
    li $sSUM [expr {$sT - 0.08}] 5.045
    rect locali 0.175 [lo $yMid] [expr {$gz + 0.165}] [hi $yMid]
    li 0.26 3.615 4.72   ;# CIN's pin column, clear of the VPWR contact's li1 below it
}

# Paint the stage with its left edge at X0; returns its implant hints for utfa::finish. They reach
# the stage's edges (as the kit's: PSDM and HVTP over the whole p band near the edges); inside,
# PSDM keeps 0.11 off the zone's and row S's poly contacts (licon.9) and NPC covers the
# poly-contact rows but no diffusion. The zone's NPC starts at y 2.50, 0.09 above the icout p
# gate's top (2.41): npc.4 of the kit's sky130A.lydrc (NPC to gate 0.09).
proc utfa::mirror_fa_stage {x0} {
    at $x0 { mirror_devices; mirror_poly; mirror_rowc; mirror_zone; mirror_rows }
    shift_hints $x0 [dict get [mirror_geom] W] {
        NSDM {0 -0.19 W 1.01  0 4.43 W 5.63}
        PSDM {0 1.36 W 2.195  1.23 2.195 2.215 2.535  0 2.925 W 3.76  3.28 3.76 4.215 4.08
              0 1.36 0.66 3.925  4.19 1.36 W 4.085}
        HVTP {0 1.25 W 4.19}
        NPC  {0 0.975 W 1.345  0 2.205 1.255 2.50  2.19 2.205 W 2.50  0 2.50 W 2.915
              0 3.935 3.42 4.465  3.40 4.09 3.845 4.46}
    }
}

# Label the stage at X0's pins: MAP names each stage pin (A B CIN COUT SUM) that is a cell pin
# with its {name index direction}; the label sits on the pin's li1 column.
proc utfa::mirror_fa_pins {x0 map} {
    set g [mirror_geom]; dict with g {}
    set boxes [dict create A {0.175 1.0 0.345 1.4} B {0.515 1.0 0.685 1.4} CIN {0.175 3.9 0.345 4.3} \
        COUT [list [expr {$cCOUT - 0.085}] 0.9 [expr {$cCOUT + 0.085}] 1.3] \
        SUM [list [expr {$sSUM - 0.085}] 4.0 [expr {$sSUM + 0.085}] 4.4]]
    at $x0 { dict for {p spec} $map { pin {*}$spec {*}[dict get $boxes $p] } }
}
