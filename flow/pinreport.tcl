#!/usr/bin/env tclsh
# The pin-access report: for every cell of the list and each signal pin, the on-grid met1 tracks
# that reach it, from build/cells/CELL/CELL.pinaccess.txt (flow/pinaccess.tcl, gate 6).
#   tclsh flow/pinreport.tcl ?-out FILE?   (default build/pinaccess.md; `make lef-update` commits it
#   as reports/pinaccess.md). Exit 0 written, 2 bad input (a missing or unreadable table).
source [file join [file dirname [info script]] common.tcl]

set out [file join $::utfa::build pinaccess.md]
foreach {k v} $argv {
    if {$k ne "-out"} { utfa_die "unknown option $k (known: -out)" $::argv0 }
    set out $v
}
set min [spec template min_met1_tracks_per_pin]
set t "# Pin access\n\nWritten by flow/pinreport.tcl from the pin-access gate (flow/pinaccess.tcl): per signal pin,\n"
append t "the on-grid met1 tracks (y = [spec template met1_track_offset] + k x [spec template met1_track_pitch] um) from which an L1M1 via reaches\n"
append t "the pin's li1 clear of the cell's other met1. The gate wants $min or more on every pin.\n\n"
append t "| cell | pin | tracks | track y (um) |\n|---|---|---|---|\n"
foreach cell [utfa_cells] {
    set f [file join $::utfa::build cells $cell $cell.pinaccess.txt]
    set n 0
    foreach line [lrange [split [utfa_read $f] \n] 2 end] {
        if {![regexp {^(\S+)\s+(\d+)\s*(.*)$} $line -> pin k rest]} continue
        set ys [lmap {- y} [regexp -all -inline {(\d+\.\d+) \[} $rest] { set y }]
        append t "| $cell | $pin | $k | [join $ys {, }] |\n"
        incr n
    }
    if {!$n} { utfa_die "no pin rows" $f }
}
utfa_write $out $t
puts "pinreport: wrote $out"
