#!/usr/bin/env tclsh
# Independent bench (verify/): shares no code with the characterizer; of flow/ it uses only common.tcl.
# Which bench run of a kit counterpart each cell reads (mk/verify.mk): a kit cell's bench depends
# only on the kit netlist (or the cell's composite of kit cells), the pin map of the cell's `compare` entry and the cell's inputs, outputs
# and functions (its stimuli and what is measured), so cells that agree on all of these (the full
# adders beside fa_1, maj3_1 and xor3_1) share one run, the first such cell's in the list.
#   tclsh verify/kitruns.tcl CELL ...   prints "CELL:KIT:SOURCE" per cell and counterpart
source [file join [file dirname [info script]] .. flow common.tcl]

set seen [dict create]
foreach cell $argv {
    set f [utfa_func $cell]
    dict for {kit map} [dict get $f compare] {
        # a composite of kit cells (cells/CELL/KIT.sp) is the cell's own netlist: its text is part of the key
        set sp [file join [utfa_cellsrc $cell] $kit.sp]
        set net [expr {[file exists $sp] ? [utfa_read $sp] : ""}]
        set key [list $kit $net $map [dict get $f inputs] [dict get $f outputs] [dict get $f functions]]
        if {![dict exists $seen $key]} { dict set seen $key $cell }
        puts "$cell:$kit:[dict get $seen $key]"
    }
}
