# Job: the detailed-route violations of one DRT report (detailed_route -output_drc R
# -drc_report_iter_step 1 writes R-<iteration>.rpt) and how many of them touch a pin of an adder.
# A violation touches a pin when its box overlaps or abuts, in x and y, a signal pin shape of an
# instance of one of the adder masters (blk_adders: the Utfa adders and the kit adders that stand
# in for them), on any layer: a marker over a pin is a clash at that pin's access.
#   tclsh flow/drtpins.tcl -odb F -rpt F ?-masters LIST?   prints "drtpins VIOLATIONS AT_ADDER_PINS"
# Inside openroad (route.tcl sources it): `drtpins RPT MASTERS` on the loaded block returns the
# pair. A missing report is an error, never a zero: detailed_route writes one (empty when clean)
# for every iteration it runs, and route.tcl looks for it only when iteration 1 ran. So is a report
# whose violations do not each come with one box read.
set ::drtpins_lib 1

# Boxes {x0 y0 x1 y1} (DEF units) of a DRT report: one per violation.
proc drtpins_boxes {rpt dbu} {
    if {![file exists $rpt]} { error "drtpins: missing report $rpt" }
    set fh [open $rpt]; set t [read $fh]; close $fh
    set num {\s*(-?[\d.]+)\s*}
    set boxes [lmap {- x0 y0 x1 y1} [regexp -all -inline "bbox = \\($num,$num\\) - \\($num,$num\\)" $t] {
        lmap v [list $x0 $y0 $x1 $y1] { expr {round($v * $dbu)} }
    }]
    set n [regexp -all -line {^violation type:} $t]
    if {$n != [llength $boxes] || ($n == 0 && [string trim $t] ne "")} {
        error "drtpins: $rpt: $n violations but [llength $boxes] boxes read"
    }
    return $boxes
}

# Signal pin shapes {x0 y0 x1 y1} of every instance of MASTERS, placed (orientation applied).
proc drtpins_shapes {masters} {
    set shapes {}
    foreach i [[ord::get_db_block] getInsts] {
        set m [$i getMaster]
        if {[$m getName] ni $masters} continue
        set bb [$i getBBox]; set lx [$bb xMin]; set ly [$bb yMin]
        set w [$m getWidth]; set h [$m getHeight]
        set fx [expr {[$i getOrient] in {MY R180}}]; set fy [expr {[$i getOrient] in {MX R180}}]
        foreach mt [$m getMTerms] {
            if {[$mt getSigType] in {POWER GROUND}} continue
            foreach mp [$mt getMPins] {
                foreach g [$mp getGeometry] {
                    lassign [list [$g xMin] [$g yMin] [$g xMax] [$g yMax]] x0 y0 x1 y1
                    if {$fx} { lassign [list [expr {$w - $x1}] [expr {$w - $x0}]] x0 x1 }
                    if {$fy} { lassign [list [expr {$h - $y1}] [expr {$h - $y0}]] y0 y1 }
                    lappend shapes [list [expr {$lx + $x0}] [expr {$ly + $y0}] [expr {$lx + $x1}] [expr {$ly + $y1}]]
                }
            }
        }
    }
    return $shapes
}

proc drtpins {rpt masters} {
    set dbu [[ord::get_db_block] getDbUnitsPerMicron]
    set boxes [drtpins_boxes $rpt $dbu]
    set shapes [drtpins_shapes $masters]
    if {![llength $shapes]} { error "drtpins: no instance of [join $masters {, }]" }
    set hit 0
    foreach b $boxes {
        lassign $b x0 y0 x1 y1
        foreach s $shapes {
            lassign $s p0 q0 p1 q1
            if {$x0 <= $p1 && $p0 <= $x1 && $y0 <= $q1 && $q0 <= $y1} { incr hit; break }
        }
    }
    return [list [llength $boxes] $hit]
}

if {[info exists ::argv0] && [file tail $::argv0] eq "drtpins.tcl"} {
    source [file join [file dirname [info script]] blocklib.tcl]
    set o [blk_opts [dict create -odb "" -rpt "" -masters ""] $argv]
    foreach k {-odb -rpt} { if {![file exists [dict get $o $k]]} { utfa_die "missing input ([string trimleft $k -])" [dict get $o $k] } }
    set masters [utfa_opt $o -masters [blk_adders]]
    set tcl [file join $::utfa::build block drtpins.[pid].tcl]
    utfa_write $tcl "source [list [file normalize [info script]]]\nread_db [list [file normalize [dict get $o -odb]]]
puts \"drtpins \[drtpins [list [file normalize [dict get $o -rpt]]] [list $masters]\]\"\n"
    set rc [catch {exec openroad -no_init -exit $tcl < /dev/null 2>@1} out]
    file delete $tcl
    if {$rc || ![regexp {drtpins (\d+) (\d+)} $out line]} { puts "drtpins: failed: [string range $out end-600 end]"; exit 1 }
    puts $line
}
