#!/usr/bin/env tclsh
# Gate 9: the Verilog specify delays come from the tt Liberty.
#   tclsh flow/specify.tcl CELL ?-lib PATH? ?-v PATH? ?-out PATH? ?-check?
# Rewrites the lines between `// BEGIN specify` and `// END specify` of the cell's Verilog
# (default cells/CELL/CELL.v, in place) with one path per input->output arc:
# (IN => OUT) = (rise, fall), each the cell_rise / cell_fall at the spec's datasheet_point,
# the worst over the arc's `when` groups. Default Liberty: lib/utfa__<tt liberty>.lib.
# -check: write nothing, exit 1 if the Verilog differs from what would be written.
# Exit 0 = written / up to date, 1 = differs (-check), 2 = bad input.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] libparse.tcl]

# Specify lines for CELL from the Liberty's timing groups, indented by IND.
proc specify_lines {libfile cell ind} {
    set groups [lib_groups [lib_statements [utfa_read $libfile] $libfile] timing]
    if {![dict exists $groups $cell]} { utfa_die "no timing groups for cell $cell" $libfile }
    set s [spec datasheet_point input_slew]; set c [spec datasheet_point load]
    set worst [dict create]; set order {}
    dict for {out gs} [dict get $groups $cell] {
        foreach g $gs {
            set key [list [dict get $g related_pin] $out]
            if {$key ni $order} { lappend order $key }
            foreach k {cell_rise cell_fall} {
                if {![dict exists $g tables $k]} { utfa_die "$cell $out: a timing group has no $k" $libfile }
                set v [table_at [dict get $g tables $k] $s $c]
                if {![dict exists $worst $key $k] || $v > [dict get $worst $key $k]} {
                    dict set worst $key $k $v
                }
            }
        }
    }
    set lines {}
    foreach key [lsort $order] {
        lassign $key in out
        set r [format %.3f [expr {max(0.0, [dict get $worst $key cell_rise])}]]
        set f [format %.3f [expr {max(0.0, [dict get $worst $key cell_fall])}]]
        lappend lines "${ind}($in => $out) = ($r, $f);"
    }
    return $lines
}

# The Verilog text with its specify block replaced.
proc replace_block {vtext vfile lines} {
    set out {}; set state 0; set n 0
    foreach line [split $vtext \n] {
        incr n
        if {$state == 0 && [string match "*// BEGIN specify*" $line]} {
            lappend out $line {*}$lines; set state 1; continue
        }
        if {$state == 1} {
            if {[string match "*// END specify*" $line]} { lappend out $line; set state 2 }
            continue
        }
        lappend out $line
    }
    if {$state != 2} { utfa_die "no `// BEGIN specify` .. `// END specify` block" $vfile }
    return [join $out \n]
}

# The lines between the specify markers of a Verilog text (replace_block has checked they are there).
proc block_lines {vtext} {
    set out {}; set in 0
    foreach line [split $vtext \n] {
        if {[string match "*// BEGIN specify*" $line]} { set in 1; continue }
        if {[string match "*// END specify*" $line]} break
        if {$in} { lappend out [string trim $line] }
    }
    return $out
}

# What differs between the specify lines HAVE (the Verilog's) and WANT (from the Liberty): one
# reason per path, naming both delays; other lines differing are named as they are.
proc path_differences {have want} {
    set re {^\((\S+ => \S+)\) = \((\S+), (\S+)\);$}
    foreach side {have want} {
        set paths($side) [dict create]; set other($side) {}
        foreach l [set $side] {
            if {[regexp $re $l -> p r f]} { dict set paths($side) $p [list $r $f] } else { lappend other($side) $l }
        }
    }
    set out {}
    dict for {p d} $paths(want) {
        if {![dict exists $paths(have) $p]} { lappend out "($p): no path in the Verilog, the Liberty gives ([join $d {, }])"; continue }
        set h [dict get $paths(have) $p]
        if {$h ne $d} { lappend out "($p) = ([join $h {, }]) in the Verilog, the Liberty gives ([join $d {, }])" }
    }
    dict for {p h} $paths(have) {
        if {![dict exists $paths(want) $p]} { lappend out "($p) = ([join $h {, }]) in the Verilog, but the Liberty has no such arc" }
    }
    foreach l $other(have) { if {$l ni $other(want)} { lappend out "line '$l' in the Verilog is not a generated path" } }
    return $out
}

proc main {argv} {
    set cell [lindex $argv 0]
    if {$cell eq "" || [string match -* $cell]} { utfa_die "usage: specify.tcl CELL ?-lib P? ?-v P? ?-out P? ?-check?" }
    set src [utfa_cellsrc $cell]
    set lib [file join $::utfa::root lib utfa__[spec corners tt liberty].lib]
    set v [file join $src $cell.v]; set out ""; set check 0
    for {set i 1} {$i < [llength $argv]} {incr i} {
        switch -- [lindex $argv $i] {
            -lib   { set lib [lindex $argv [incr i]] }
            -v     { set v [lindex $argv [incr i]] }
            -out   { set out [lindex $argv [incr i]] }
            -check { set check 1 }
            default { utfa_die "unknown option [lindex $argv $i]" }
        }
    }
    if {$out eq ""} { set out $v }
    set vtext [utfa_read $v]
    # indent of the BEGIN line for the paths
    regexp -line {^(\s*)// BEGIN specify} $vtext -> ind
    if {![info exists ind]} { utfa_die "no `// BEGIN specify` line" $v }
    set new [replace_block $vtext $v [specify_lines $lib $cell $ind]]
    if {$check} {
        if {$new ne $vtext} {
            foreach d [path_differences [block_lines $vtext] [block_lines $new]] { puts "specify: FAIL $v: $d" }
            puts "specify: $v differs from the delays in $lib (run make verilog)"
            exit 1
        }
        puts "specify: $v matches $lib"
        exit 0
    }
    if {![file exists $out] || [utfa_read $out] ne $new} { utfa_write $out $new }
    puts "specify: $out from $lib"
}

if {[file normalize [info script]] eq [file normalize $::argv0]} { main $argv }
