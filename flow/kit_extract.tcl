#!/usr/bin/env tclsh
# Gate 13 input: Magic-extract a kit standard cell from the kit GDS, with parasitic C, into build/.
#   tclsh flow/kit_extract.tcl KITCELL ?-out DIR?   -> DIR/KITCELL.pex.spice
# A fresh Magic session in DIR reads the kit GDS (nothing is written under $PDK_ROOT: the cell
# comes from GDS, extraction goes to DIR via `extract path` and `extract do local`).
# Exit 0 done, 1 extraction failed, 2 bad input.
source [file join [file dirname [info script]] common.tcl]

if {[llength $argv] < 1} { utfa_die "usage: kit_extract.tcl KITCELL ?-out DIR?" }
set cell [lindex $argv 0]
set out [file join $::utfa::build compare $cell]
foreach {k v} [lrange $argv 1 end] {
    switch -- $k {
        -out    { set out $v }
        default { utfa_die "unknown option $k" }
    }
}
set kit [utfa_kit]
set gds [file join $kit libs.ref sky130_fd_sc_hd gds sky130_fd_sc_hd.gds]
set out [file normalize $out]
if {[string match [file normalize $::env(PDK_ROOT)]/* $out]} { utfa_die "refusing to write under PDK_ROOT: $out" }
file mkdir $out
set spice [file join $out $cell.pex.spice]
file delete -force $spice {*}[glob -nocomplain -directory $out *.ext]

set script [join [list \
    "gds read $gds" \
    "load $cell" \
    "select top cell" \
    "extract style ngspice()" \
    "extract path $out" \
    "extract do local" \
    "extract all" \
    "ext2spice cthresh 0" \
    "ext2spice subcircuit top on" \
    "ext2spice format ngspice" \
    "ext2spice -p $out -o $spice" \
    "quit -noprompt"] \n]
utfa_write [file join $out extract.magic.tcl] $script\n
utfa_home
set here [pwd]; cd $out
set rc [catch {exec magic -dnull -noconsole -rcfile [file join $kit libs.tech magic sky130A.magicrc] \
    extract.magic.tcl < /dev/null > extract.magic.log 2>@1} err]
cd $here
if {$rc || ![file exists $spice] || ![regexp -line "^\\.subckt $cell " [utfa_read $spice]]} {
    puts stderr "kit_extract: no .subckt $cell in $spice ([expr {$rc ? $err : "see extract.magic.log"}])"
    exit 1
}
puts "kit_extract: $cell -> $spice"
