#!/usr/bin/env tclsh
# Extract a cell with Magic into build/cells/CELL/: CELL.lvs.spice (devices only, for LVS)
# and CELL.pex.spice (with parasitic capacitance, for simulation).
# Usage: tclsh flow/extract.tcl CELL ?-mag PATH? ?-out DIR?
# Runs on a copy of the layout in OUT/extract so nothing is written beside any other .mag.
source [file join [file dirname [info script]] common.tcl]

proc extract_cell {cell mag out} {
    if {![file exists $mag]} { utfa_die "no layout to extract" $mag }
    set work [file join $out extract]
    file delete -force $work
    file mkdir $work
    file copy -force $mag [file join $work $cell.mag]
    set log [utfa_magic $work extract [join [list \
        "cd [list $work]" \
        "load $cell" \
        "select top cell" \
        "extract path [list $work]" \
        "extract do local" \
        "extract all" \
        "ext2spice lvs" \
        "ext2spice -o [list [file join $out $cell.lvs.spice]]" \
        "ext2spice cthresh 0" \
        "ext2spice -o [list [file join $out $cell.pex.spice]]" \
        ] \n]]
    foreach kind {lvs pex} {
        if {![file exists [file join $out $cell.$kind.spice]]} {
            utfa_die "extraction of $cell wrote no $kind netlist (log $work/extract.magic.log)" $mag
        }
        canonical_netlist [file join $out $cell.$kind.spice]
    }
    return $log
}

# Rewrite netlist FILE with the elements of each subckt in one canonical order (sorted by what
# they connect and their values, then renamed in that order): Magic writes the same elements in
# an order that changes from run to run, and ngspice's results move in the last digits with it.
proc canonical_netlist {file} {
    set lines {}
    foreach line [split [utfa_read $file] \n] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else { lappend lines $line }
    }
    set out {}; set body {}
    foreach line $lines {
        set k [string toupper [string index $line 0]]
        if {$k in {X C R M} && [regexp {^\S+\s+(.*)$} $line -> rest]} { lappend body [list $k $rest]; continue }
        if {[llength $body]} {
            set n [dict create]
            foreach e [lsort -index 1 [lsort -index 0 $body]] {
                lassign $e k rest
                dict incr n $k
                lappend out "$k[dict get $n $k] $rest"
            }
            set body {}
        }
        lappend out $line
    }
    utfa_write $file [join $out \n]
}

# Signal labels attached to more than one unconnected node hide opens from LVS.
proc split_labels {log} {
    set bad {}
    foreach line [split $log \n] {
        if {[regexp {Label "?([^" ]+)"? .*attached to more than one unconnected node} $line -> name]} {
            lappend bad $name
        }
    }
    return [lsort -unique $bad]
}

if {[info script] eq $::argv0} {
    set o [utfa_opts $argv {-mag "" -out ""}]
    set cell [dict get $o cell]
    set out [file normalize [utfa_opt $o -out [utfa_celldir $cell]]]
    set mag [expr {[dict get $o -mag] ne "" ? [file normalize [dict get $o -mag]] : [file join [utfa_celldir $cell] $cell.mag]}]
    file mkdir $out
    set log [extract_cell $cell $mag $out]
    puts "extracted $cell -> $out/$cell.lvs.spice, $out/$cell.pex.spice"
}
