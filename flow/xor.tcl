#!/usr/bin/env tclsh
# Gate 10: a KLayout XOR of diff, tap, poly, li1 and met1 finds no kit sky130_fd_sc_hd cell equal
# to the cell, whole or in one of its rows, in any of four orientations (flow/xor.py).
# usage: tclsh flow/xor.tcl CELL ?-gds PATH? ?-out DIR? ?-kit KIT.gds?
# Report: OUT/xor.rpt (OUT defaults to build/cells/CELL): the MATCH lines, then a DIFF line per pair
# XORed and found unequal, naming the layers it differs on. Exit 0 no match, 1 a match, 2 bad input.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] physical.tcl]

set o [utfa_opts $argv {-gds "" -out "" -kit ""}]
set cell [dict get $o cell]
set gds [phys_gds $o]
set kit [dict get $o -kit]
if {$kit eq ""} { set kit [phys_kitgds] }
if {![file exists $kit]} { utfa_die "no kit GDS" $kit }
set out [dict get $o -out]
if {$out eq ""} { set out [utfa_celldir $cell] }

set res [phys_py xor.py $gds $cell [file normalize $kit] [spec template row_height] \
    [spec template site_width]]
if {![regexp {SUMMARY kit_cells (\d+) xor_pairs (\d+) matches (\d+) rows (\d+)} $res -> nkit nxor nmatch nrows]} {
    error "xor.py gave no summary: $res"
}
set matches [regexp -all -inline -line {^MATCH .*$} $res]
# the pairs XORed and found unequal, with the layers they differ on
set diffs [regexp -all -inline -line {^DIFF .*$} $res]
set text "KLayout XOR (diff tap poly li1 met1) of $cell ($gds) against $nkit kit cells\n"
append text "rows $nrows, candidate pairs XORed $nxor, equal $nmatch\n"
foreach m [concat $matches $diffs] { append text "$m\n" }
utfa_write [file join $out xor.rpt] $text
puts -nonewline $text
if {$nkit == 0} { puts "xor: the kit GDS $kit holds no cells"; exit 2 }
if {$nmatch != [llength $matches] || $nxor != $nmatch + [llength $diffs]} { puts "xor: pair counts and listing disagree"; exit 1 }
if {$nmatch} { puts "xor: $cell is equal to a kit cell: FAILED"; exit 1 }
puts "xor: $cell equals no kit cell"
exit 0
