#!/usr/bin/env tclsh
# Paint a cell from its Magic Tcl script: build/cells/CELL/CELL.{mag,gds}.
# Usage: tclsh flow/paint.tcl CELL ?-src SCRIPT? ?-out DIR?
# Magic paints into OUT/paint.tmp; the views replace the old ones only when painting succeeded,
# so a broken script loses nothing already built. Errors name the script's file and line.
source [file join [file dirname [info script]] common.tcl]

proc paint_cell {cell src out} {
    if {![file exists $src]} { utfa_die "no painting script for $cell" $src }
    set tmp [file join $out paint.tmp]
    file delete -force $tmp
    file mkdir $tmp
    set log [utfa_magic $tmp paint [join [list \
        "set ::utfa_root [list $::utfa::root]" \
        "set ::utfa_out [list $tmp]" \
        "if {\[catch {source [list $src]} e\]} { puts \"PAINT-ERROR: \$::errorInfo\"; quit -noprompt }" \
        ] \n]]
    if {[regexp {PAINT-ERROR: ([^\n]*)\n(.*)} $log -> why trace]} {
        # the innermost line of the cell script named in the trace
        set line ""
        regexp "\\(file \"[string map {. \\.} $src]\" line (\\d+)\\)" $trace -> line
        utfa_die "painting $cell failed: $why (log $tmp/paint.magic.log)" $src $line
    }
    foreach ext {mag gds} {
        if {![file exists [file join $tmp $cell.$ext]]} {
            utfa_die "painting $cell wrote no .$ext (log $tmp/paint.magic.log)" $src
        }
    }
    foreach ext {mag gds} { file rename -force [file join $tmp $cell.$ext] [file join $out $cell.$ext] }
    file rename -force [file join $tmp paint.magic.log] [file join $out paint.magic.log]
    file delete -force $tmp
}

if {[info script] eq $::argv0} {
    set o [utfa_opts $argv {-src "" -out ""}]
    set cell [dict get $o cell]
    set out [file normalize [utfa_opt $o -out [utfa_celldir $cell]]]
    set src [utfa_opt $o -src [file join [utfa_cellsrc $cell] $cell.tcl]]
    set src [file normalize $src]
    file mkdir $out
    paint_cell $cell $src $out
    puts "painted $cell -> $out/$cell.gds"
}
