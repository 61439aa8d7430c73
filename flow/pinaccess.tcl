#!/usr/bin/env tclsh
# Gate 6: pin access. Every signal pin is on li1 (spec pin_layer), on the spec grid, on its own
# shape in the layout, and reachable from at least spec min_met1_tracks_per_pin met1 tracks.
#   tclsh flow/pinaccess.tcl CELL ?-lef PATH? ?-gds PATH? ?-report PATH?
# Tracks: y = met1_track_offset + k * met1_track_pitch. A track reaches a pin where an L1M1_PR via
# (mcon and met1 landing read from the kit tech LEF) centred on the track at some x on the spec
# grid (5 nm: a horizontal met1 track can take its via anywhere along it) has its mcon inside the
# pin's li1 and its landing at met1 spacing (tech LEF table, Euclidean) from every other met1 shape
# of the cell: LEF supply pins and OBS, and the GDS met1. Exit 0 pass, 1 fail, 2 bad input.
set here [file dirname [info script]]
source [file join $here common.tcl]
source [file join $here lef.tcl]
source [file join $here template.tcl]

proc techlef_path {} {
    file join [utfa_kit] libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef
}

# {mcon RECT met1 RECT} of VIA L1M1_PR, and the met1 spacing table {{width spacing} ...}, in nm.
proc techlef_via {} {
    set file [techlef_path]
    set t [utfa_read $file]
    regsub -all -line {#.*$} $t {} t
    if {![regexp {VIA L1M1_PR DEFAULT(.*?)END L1M1_PR} $t -> via]} { utfa_die "no VIA L1M1_PR" $file }
    set v [dict create]
    foreach l {mcon met1} {
        if {![regexp "LAYER $l ;\\s*RECT (\\S+) (\\S+) (\\S+) (\\S+) ;" $via -> a b c d]} {
            utfa_die "VIA L1M1_PR has no $l RECT" $file
        }
        dict set v $l [list [nm $a] [nm $b] [nm $c] [nm $d]]
    }
    if {![regexp {LAYER met1\s(.*?)END met1} $t -> m1]} { utfa_die "no LAYER met1" $file }
    set table {}
    if {[regexp {SPACINGTABLE\s+PARALLELRUNLENGTH\s+\S+([^;]*);} $m1 -> rows]} {
        foreach {kw w s} [regexp -all -inline {\S+} $rows] { lappend table [list [nm $w] [nm $s]] }
    } elseif {[regexp {SPACING\s+(\S+)\s*;} $m1 -> s]} {
        set table [list [list 0 [nm $s]]]
    } else { utfa_die "no met1 spacing" $file }
    dict set v spacing $table
    return $v
}

# Spacing (nm) to a met1 rectangle, by its width (smaller side) in the tech LEF table.
proc spacing_for {table r} {
    lassign $r x1 y1 x2 y2
    set w [expr {min($x2 - $x1, $y2 - $y1)}]
    set s [lindex $table 0 1]
    foreach row $table { if {$w >= [lindex $row 0]} { set s [lindex $row 1] } }
    return $s
}

# Closed x-intervals where RECTS (may overlap) cover the whole strip y1..y2.
proc strip_cover {rects y1 y2} {
    set xs {}
    foreach r $rects { lappend xs [lindex $r 0] [lindex $r 2] }
    set xs [lsort -integer -unique $xs]
    set out {}
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        set ys {}
        foreach r $rects {
            lassign $r rx1 ry1 rx2 ry2
            if {$rx1 <= $a && $rx2 >= $b} { lappend ys [list $ry1 $ry2] }
        }
        set top $y1
        foreach s [lsort -integer -index 0 $ys] {
            if {[lindex $s 0] <= $top} { set top [expr {max($top, [lindex $s 1])}] }
        }
        if {$top < $y2} continue
        if {[llength $out] && [lindex $out end 1] == $a} { lset out end 1 $b } else { lappend out [list $a $b] }
    }
    return $out
}

# Closed intervals IVS minus open intervals CUTS.
proc cut_intervals {ivs cuts} {
    foreach c $cuts {
        lassign $c cl ch
        set next {}
        foreach iv $ivs {
            lassign $iv a b
            if {$ch <= $a || $cl >= $b} { lappend next $iv; continue }
            if {$cl >= $a} { lappend next [list $a $cl] }
            if {$ch <= $b} { lappend next [list $ch $b] }
        }
        set ivs $next
    }
    return $ivs
}

# Via centre x-ranges (on GRID) on track Y that reach a pin of li1 RECTS past met1 OBSTACLES.
proc track_reach {rects y via obstacles grid} {
    lassign [dict get $via mcon] mx1 my1 mx2 my2
    lassign [dict get $via met1] lx1 ly1 lx2 ly2
    set ivs {}
    foreach iv [strip_cover $rects [expr {$y + $my1}] [expr {$y + $my2}]] {
        lassign $iv a b
        if {$a - $mx1 <= $b - $mx2} { lappend ivs [list [expr {$a - $mx1}] [expr {$b - $mx2}]] }
    }
    set cuts {}
    foreach o $obstacles {
        lassign $o ox1 oy1 ox2 oy2
        set s [spacing_for [dict get $via spacing] $o]
        set dy [expr {max($oy1 - ($y + $ly2), ($y + $ly1) - $oy2)}]
        if {$dy >= $s} continue
        set req [expr {$dy <= 0 ? double($s) : sqrt($s * $s - $dy * $dy)}]
        lappend cuts [list [expr {$ox1 - $lx2 - $req}] [expr {$ox2 - $lx1 + $req}]]
    }
    set out {}
    foreach iv [cut_intervals $ivs $cuts] {
        lassign $iv a b
        set ga [expr {int(ceil($a / double($grid) - 1e-9)) * $grid}]
        set gb [expr {int(floor($b / double($grid) + 1e-9)) * $grid}]
        if {$ga <= $gb} { lappend out [list $ga $gb] }
    }
    return $out
}

# The pin's LEF rectangles against the GDS: each on li1 of a polygon carrying the pin's label.
proc layout_failures {pin rects g} {
    set f {}
    set polys [dict get $g layers li1]
    set labels [dict create]
    foreach t [dict get $g texts] {
        lassign $t ld s x y
        if {![string match 67/* $ld] || $ld eq "67/44"} continue
        foreach p $polys {
            foreach sl $p {
                lassign $sl x1 y1 x2 y2 ix1 ix2
                if {[inside $x $y [list $ix1 $y1 $ix2 $y2]]} { dict lappend labels $p $s }
            }
        }
    }
    if {![llength [lsearch -all [concat {*}[dict values $labels]] $pin]]} {
        return [list "$pin has no li1 label in the layout"]
    }
    foreach r $rects {
        set home ""
        lassign $r x1 y1 x2 y2
        foreach p $polys {
            set in {}
            foreach sl $p { lassign $sl a b c d ia ib; lappend in [list $ia $b $ib $d] }
            if {[covers $in $r]} { set home $p; break }
        }
        if {$home eq ""} { lappend f "$pin rect {$r} nm is not on the layout's li1"; continue }
        set names [expr {[dict exists $labels $home] ? [lsort -unique [dict get $labels $home]] : {}}]
        if {$pin ni $names} {
            lappend f "$pin rect {$r} nm lies on li1 of [expr {[llength $names] ? "net {$names}" : "an unlabelled net"}], not on $pin"
        }
    }
    return $f
}

# Failures and the report table of one macro.
proc pinaccess {cell m g} {
    set via [techlef_via]
    set grid [nm [spec template grid]]
    set layer [spec template pin_layer]
    set need [spec template min_met1_tracks_per_pin]
    lassign [dict get $m size] w h
    set obst [outer_rects $g met1]
    dict for {name p} [dict get $m pins] {
        if {[dict get $p use] in {POWER GROUND}} {
            set sh [lef_shapes [dict get $p ports]]
            if {[dict exists $sh met1]} { lappend obst {*}[dict get $sh met1] }
        }
    }
    set obs [lef_shapes [list [dict get $m obs]]]
    if {[dict exists $obs met1]} { lappend obst {*}[dict get $obs met1] }
    set tracks {}
    for {set k 0} {[set y [expr {[nm [spec template met1_track_offset]] + $k * [nm [spec template met1_track_pitch]]}]] < $h} {incr k} {
        lappend tracks $y
    }
    set f {}
    if {[list 0 0 $w $h] ne [cell_box $g]} {
        lappend f "LEF SIZE $w x $h nm differs from the layout's prBoundary {[cell_box $g]}"
    }
    set rep [format "%-6s %-6s %s\n" pin tracks "reaching tracks: y um \[via centre x range um\]"]
    dict for {name p} [dict get $m pins] {
        if {[dict get $p use] in {POWER GROUND}} continue
        set sh [lef_shapes [dict get $p ports]]
        if {[dict keys $sh] ne $layer} { lappend f "$name is on {[dict keys $sh]}, not only on $layer" }
        set rects [expr {[dict exists $sh $layer] ? [dict get $sh $layer] : {}}]
        foreach r $rects {
            foreach c $r { if {$c % $grid} { lappend f "$name rect {$r} nm is off the $grid nm grid"; break } }
            lassign $r x1 y1 x2 y2
            if {$x1 < 0 || $y1 < 0 || $x2 > $w || $y2 > $h} { lappend f "$name rect {$r} nm leaves the cell" }
        }
        lappend f {*}[layout_failures $name $rects $g]
        set row {}; set n 0
        foreach y $tracks {
            set ivs [track_reach $rects $y $via $obst $grid]
            if {![llength $ivs]} continue
            incr n
            set txt {}
            foreach iv $ivs { lappend txt [format "%.3f-%.3f" {*}[lmap v $iv {expr {$v / 1000.0}}]] }
            append row [format " %.3f \[%s\]" [expr {$y / 1000.0}] [join $txt ,]]
        }
        append rep [format "%-6s %-6d%s\n" $name $n $row]
        if {$n < $need} { lappend f "$name is reached by $n met1 track(s), needs $need" }
    }
    return [list $f $rep]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set o [utfa_opts $argv {-lef "" -gds "" -report ""}]
    set cell [dict get $o cell]
    set dir [utfa_celldir $cell]
    set lef [utfa_opt $o -lef [file join $dir $cell.lef]]
    set gds [utfa_opt $o -gds [file join $dir $cell.gds]]
    set report [utfa_opt $o -report [file join $dir $cell.pinaccess.txt]]
    lassign [pinaccess $cell [lef_macro $lef $cell] [gds_geom $gds $cell]] fails rep
    set head "pin access of $cell ($lef, $gds); via centres on the [spec template grid] um grid\n"
    utfa_write $report $head$rep
    puts -nonewline $head$rep
    foreach m $fails { puts "FAIL pinaccess $cell: $m" }
    if {[llength $fails]} { exit 1 }
    puts "pinaccess $cell: pass"
}
