#!/usr/bin/env tclsh
# Independent bench (verify/): shares no code with the characterizer (flow/characterize.tcl,
# flow/ngspice.tcl, flow/liberty.tcl); of flow/ it uses only common.tcl (paths, spec, tool runners).
# One-page datasheet of a cell from its Liberty (per CI corner) and LEF, at the spec's
# datasheet point. The bench (verify/bench.tcl -datasheet) checks each figure by simulation.
#   tclsh verify/datasheet.tcl CELL ?-lib-CORNER P ...? ?-lef P? ?-cdl P? ?-o FILE?
# Defaults: the committed lib/utfa__<liberty>.lib, cells/CELL/CELL.lef, cells/CELL/CELL.cdl;
# output build/verify/CELL/CELL.datasheet.md (`make verify-update` copies it to cells/CELL/).
# Exit 0 written, 2 bad input.
source [file join [file dirname [info script]] .. flow common.tcl]
source [file join $::utfa::root verify lib.tcl]
source [file join $::utfa::root verify ds.tcl]

if {[llength $argv] < 1 || [string match -* [lindex $argv 0]]} {
    utfa_die "usage: datasheet.tcl CELL ?-lib-CORNER P? ?-lef P? ?-cdl P? ?-o FILE?"
}
set cell [lindex $argv 0]
set src [utfa_cellsrc $cell]
set o [dict create lef [file join $src $cell.lef] cdl [file join $src $cell.cdl] \
    o [file join $::utfa::build verify $cell $cell.datasheet.md]]
foreach c [spec ci_corners] { dict set o lib-$c [file join $::utfa::root lib utfa__[spec corners $c liberty].lib] }
foreach {k v} [lrange $argv 1 end] {
    set k [string range $k 1 end]
    if {![dict exists $o $k]} { utfa_die "unknown option -$k" }
    dict set o $k $v
}
set libs {}
foreach c [spec ci_corners] { lappend libs $c [dict get $o lib-$c] }
set text [vds::render $cell $libs [dict get $o lef] [dict get $o cdl]]
utfa_write [dict get $o o] $text
puts "datasheet: $cell -> [dict get $o o]"
