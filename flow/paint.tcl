#!/usr/bin/env tclsh
# Paint a cell from its Magic Tcl script: build/cells/CELL/CELL.{mag,gds}.
# Usage: tclsh flow/paint.tcl CELL ?-out DIR?
source [file join [file dirname [info script]] common.tcl]

proc paint_cell {cell out} {
    set src [file join [utfa_cellsrc $cell] $cell.tcl]
    if {![file exists $src]} { utfa_die "no painting script for $cell" $src }
    file mkdir $out
    set log [utfa_magic $out paint [join [list \
        "set ::utfa_root [list $::utfa::root]" \
        "set ::utfa_out [list $out]" \
        "if {\[catch {source [list $src]} e\]} { puts \"PAINT-ERROR: \$::errorInfo\"; quit -noprompt }" \
        ] \n]]
    if {[regexp {PAINT-ERROR: ([^\n]*)} $log -> why] || ![file exists [file join $out $cell.gds]]} {
        utfa_die "painting $cell failed: [expr {[info exists why] ? $why : {no GDS written}}] (log $out/paint.magic.log)" $src
    }
}

if {[info script] eq $::argv0} {
    lassign $argv cell
    if {$cell eq ""} { utfa_die "usage: flow/paint.tcl CELL ?-out DIR?" }
    set out [utfa_celldir $cell]
    if {[set i [lsearch $argv -out]] >= 0} { set out [file normalize [lindex $argv $i+1]] }
    paint_cell $cell $out
    puts "painted $cell -> $out/$cell.gds"
}
