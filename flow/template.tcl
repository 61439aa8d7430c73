#!/usr/bin/env tclsh
# Gate 1: template, well and rail check of a built cell's GDS.
#   tclsh flow/template.tcl CELL ?-gds PATH?     (default build/cells/CELL/CELL.gds)
# Height = spec cell_height (prBoundary 235/4 and areaid.standardc 81/4), width a multiple of
# site_width; full-width met1 rails of rail_width at the spec heights with only their own net's
# labels; nwell covering the spec nwell_band over the full width. Exit 0 pass, 1 fail, 2 bad input.
source [file join [file dirname [info script]] common.tcl]

# GDS layers the gates read (KLayout numbering).
set ::gds_layers {li1 67/20 mcon 67/44 met1 68/20 met1pin 68/16 nwell 64/20
                  boundary 235/4 standardc 81/4}

proc nm {um} { expr {int(round($um * 1000.0))} }

# Geometry of CELL in GDS as a dict (see flow/gdsgeom.py); dies (exit 2) on unreadable input.
proc gds_geom {gds cell} {
    if {![file exists $gds]} { utfa_die "no GDS (build the cell first)" $gds }
    if {![info exists ::env(PYTHON_EXE)]} { utfa_die "PYTHON_EXE (python with klayout) is not set" }
    set specs {}
    foreach {n ld} $::gds_layers { lappend specs $n=$ld }
    set py [file join $::utfa::root flow gdsgeom.py]
    if {[catch {exec -ignorestderr $::env(PYTHON_EXE) $py $gds $cell {*}$specs} out]} {
        utfa_die "cannot read GDS: [string range $out 0 400]" $gds
    }
    set g [dict create {*}$out]
    if {[dict exists $g error]} { utfa_die [dict get $g error] $gds }
    return $g
}

# Disjoint rectangles {x1 y1 x2 y2} that lie inside layer NAME (inner part of each slab).
proc inner_rects {g name} {
    set out {}
    foreach poly [dict get $g layers $name] {
        foreach s $poly { lassign $s x1 y1 x2 y2 ix1 ix2; lappend out [list $ix1 $y1 $ix2 $y2] }
    }
    return $out
}

# Rectangles that enclose layer NAME (bounding box of each slab): for obstacles.
proc outer_rects {g name} {
    set out {}
    foreach poly [dict get $g layers $name] {
        foreach s $poly { lappend out [lrange $s 0 3] }
    }
    return $out
}

# Area of BOX covered by disjoint RECTS.
proc covered_area {rects box} {
    lassign $box bx1 by1 bx2 by2
    set a 0
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        set w [expr {min($x2, $bx2) - max($x1, $bx1)}]
        set h [expr {min($y2, $by2) - max($y1, $by1)}]
        if {$w > 0 && $h > 0} { incr a [expr {$w * $h}] }
    }
    return $a
}

proc covers {rects box} {
    lassign $box x1 y1 x2 y2
    expr {$x2 > $x1 && $y2 > $y1 && [covered_area $rects $box] == ($x2 - $x1) * ($y2 - $y1)}
}

proc inside {x y box} {
    lassign $box x1 y1 x2 y2
    expr {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2}
}

proc overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}
}

# The cell outline from prBoundary; {} if missing.
proc cell_box {g} { dict get $g bbox boundary }

# Checks of the template; returns a list of failure messages.
proc template_failures {g} {
    set f {}
    set h [nm [spec template cell_height]]
    set sw [nm [spec template site_width]]
    set b [cell_box $g]
    if {$b eq ""} { return [list "no prBoundary (235/4)"] }
    lassign $b x1 y1 x2 y2
    set w [expr {$x2 - $x1}]
    if {$x1 != 0 || $y1 != 0} { lappend f "prBoundary starts at ($x1,$y1) nm, not at the origin" }
    if {$y2 - $y1 != $h} { lappend f "cell height [expr {$y2 - $y1}] nm, spec cell_height $h nm" }
    if {$w <= 0 || $w % $sw} { lappend f "cell width $w nm is not a multiple of site_width $sw nm" }
    set sc [dict get $g bbox standardc]
    if {$sc eq ""} {
        lappend f "no areaid.standardc (81/4)"
    } elseif {$sc ne $b} {
        lappend f "areaid.standardc box {$sc} differs from prBoundary {$b}"
    }
    lappend f {*}[rail_failures $g $w]
    set band [list 0 [nm [lindex [spec template nwell_band] 0]] $w [nm [lindex [spec template nwell_band] 1]]]
    if {![covers [inner_rects $g nwell] $band]} {
        lappend f "nwell does not cover the band {$band} nm over the full width (gap or short)"
    }
    return $f
}

# Rails: full width, exactly rail_width, labelled with their own net only.
proc rail_failures {g w} {
    set f {}
    set rw [nm [spec template rail_width]]
    set met1 [inner_rects $g met1]
    set grid [nm [spec template grid]]
    set nets {}
    foreach {net y} [spec template rails] { dict set nets $net 1 }
    foreach {net y} [spec template rails] {
        set yc [nm $y]
        set r [list 0 [expr {$yc - $rw/2}] $w [expr {$yc + $rw/2}]]
        if {![covers $met1 $r]} { lappend f "$net rail at y=$y: met1 does not cover {$r} nm" }
        foreach edge [list [expr {$yc + $rw/2}] [expr {$yc - $rw/2 - $grid}]] {
            if {[covers $met1 [list 0 $edge $w [expr {$edge + $grid}]]]} {
                lappend f "$net rail at y=$y is wider than rail_width $rw nm (met1 at y=$edge nm)"
            }
        }
        set own 0
        foreach t [dict get $g texts] {
            lassign $t ld s x y
            if {![inside $x $y $r]} continue
            if {$s eq $net && [string match 68/* $ld]} { incr own }
            if {$s ne $net && ([dict exists $nets $s] || [string match 68/* $ld])} {
                lappend f "label $s ($ld) on the $net rail at y=$y"
            }
        }
        if {!$own} { lappend f "$net rail at y=$y has no $net label on met1" }
        foreach p [outer_rects $g met1pin] {
            if {![overlaps $p $r]} continue
            set ok 0
            foreach t [dict get $g texts] {
                lassign $t ld s x y
                if {[string match 68/* $ld] && [inside $x $y $p]} {
                    if {$s eq $net} { set ok 1 } else { set ok 0; break }
                }
            }
            if {!$ok} { lappend f "met1 pin shape {$p} on the $net rail is not a $net pin" }
        }
    }
    return $f
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set cell [lindex $argv 0]
    if {$cell eq "" || [string match -* $cell]} { utfa_die "usage: template.tcl CELL ?-gds PATH?" }
    set gds [file join [utfa_celldir $cell] $cell.gds]
    foreach {k v} [lrange $argv 1 end] {
        switch -- $k {
            -gds    { set gds $v }
            default { utfa_die "unknown option $k (use -gds PATH)" }
        }
    }
    set fails [template_failures [gds_geom $gds $cell]]
    foreach m $fails { puts "FAIL template $cell: $m" }
    if {[llength $fails]} { exit 1 }
    puts "template $cell: pass ($gds)"
}
