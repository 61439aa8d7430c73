# Utfa drawing primitives for Magic Tcl: every cell script paints through these procs,
# so a change of template is one edit here. Lengths in microns; the template's numbers
# come from spec/utfa_spec.tcl, the process rules below are sky130A's (kit tech file).
namespace eval utfa {
    variable spec
    variable cell ""
    variable width 0
    # sky130A rules used when placing shapes (um)
    variable R [dict create \
        cont 0.17  cont_space 0.17  diff_encl 0.06  gate_cont 0.055  poly_w 0.15 \
        endcap 0.13  pc_pad_x 0.05  pc_pad_y 0.08  li_w 0.17  li_ext 0.08  mcon_encl 0.06]
}

proc utfa::rule {name} { variable R; dict get $R $name }
proc utfa::t {key} { variable spec; dict get $spec template $key }
proc utfa::grid {v} { expr {round($v / 0.005) * 0.005} }
proc utfa::rect {layer x0 y0 x1 y1} {
    box [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    paint $layer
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
    box [grid $x0] [grid $y0] [grid $x1] [grid $y1]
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

# Short names for cell scripts that place shapes by hand, defined in the caller's (global)
# namespace: lo/hi of a {y0 y1} pair, gate (a 0.15 gate of FET centred at X), nc/pcn (n / p
# diffusion contact at X, bottom Y0), L (vertical li1), R (any rect), pcon (poly contact centred at
# X Y with its poly pad PX beyond it in x and PY in y), mcon (li1-met1 cut alone, onto a rail).
proc utfa::shorthands {} {
    uplevel #0 {
        proc lo {l} { lindex $l 0 }
        proc hi {l} { lindex $l 1 }
        proc gate {fet x y0 y1} { utfa::rect $fet [expr {$x - 0.075}] $y0 [expr {$x + 0.075}] $y1 }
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
        box [grid [expr {$x - 0.06}]] [grid [expr {$y - 0.06}]] [grid [expr {$x + 0.06}]] [grid [expr {$y + 0.06}]]
        label $name FreeSans 0.1 0 0 0 c locali
    }
}
