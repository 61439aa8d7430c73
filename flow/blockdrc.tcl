# Gate: DRC of a block's merged GDS with Magic (drc(full)) and with the kit's two KLayout decks
# (flow/kdeck.tcl: sky130A_mr.drc with feol, beol, offgrid on; sky130A.lydrc from its copy with
# FEOL on, which alone codes npc.4 and poly.7). All must report zero (spec tolerances drc_errors);
# a deck that did not check the top cell fails (no or a broken report, another top cell, a rule
# group absent), and so does a GDS without the top cell (Magic would check an empty cell of that
# name) or a Magic run that printed no error count: a count not read is none, never 0.
#   tclsh flow/blockdrc.tcl NETLIST UTIL ?-gds F? ?-out DIR? ?-lydrc COPY?
# Writes drc_magic.log, drc_klayout.lyrdb (mr), drc_klayout_lydrc.lyrdb and drc.rec (Tcl dict
# magic N klayout N klayout_lydrc N, each none when not checked, wall seconds) in OUT.
# Exit 0 = all zero, 1 = errors (the first rules printed), 2 = bad input.
set here [file dirname [file normalize [info script]]]
source [file join $here blocklib.tcl]
source [file join $here kdeck.tcl]

set which [lindex $argv 0]; set util [lindex $argv 1]
lassign [blk_netlist $which] - top
set dir [blk_dir $which $util]
set o [blk_opts [dict create -gds [file join $dir merged.gds] -out $dir -lydrc $::kdeck::copy] [lrange $argv 2 end]]
set gds [file normalize [dict get $o -gds]]
if {![file exists $gds]} { utfa_die "missing input" $gds }
set out [file normalize [dict get $o -out]]; file mkdir $out
utfa_kit   ;# nokit before any tool runs
set limit [spec tolerances drc_errors]
set bad {}
set t0 [clock milliseconds]

# Magic: count with `drc list count total` (drc count says 0 even with errors)
set mdir [file join $out drc_magic]; file mkdir $mdir
set log [utfa_magic $mdir drc_magic [subst {
    cd $mdir
    [blk_magic_gds $gds $top]
    load $top
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    puts "UTFA drc total \[drc list count total\]"
    puts "UTFA why begin"
    puts \[drc listall why\]
    puts "UTFA why end"
}]]
# the count is the larger of `drc list count total` and the boxes of `drc listall why`; a count
# Magic did not print is none, never 0
set mcount none
set notop [blk_magic_notop $log]
if {$notop} {
    lappend bad "not checked: no cell $top in $gds (Magic and the KLayout decks check that cell)"
} elseif {[regexp {UTFA drc total (\d+)\s*\nUTFA why begin\n(.*?)UTFA why end} $log -> n why]} {
    set boxes 0
    if {[string trim $why] ne "No errors found."} {
        foreach {rule bl} $why { incr boxes [llength $bl] }
    }
    set mcount [expr {max($boxes, $n)}]
    if {$mcount > $limit} { lappend bad "Magic DRC: $mcount errors [string range $why 0 600]" }
} else {
    lappend bad "Magic DRC: not checked: no error count in $mdir/drc_magic.magic.log"
}

# The kit's KLayout decks, each on the top cell (absolute report paths)
set kcount [dict create]
foreach deck $::kdeck::decks {
    set f [dict get $::kdeck::file $deck]
    if {$notop} { dict set kcount $deck none; continue }
    set base [file join $out drc_klayout[expr {$deck eq "mr" ? "" : "_$deck"}]]
    if {[catch {kdeck_run $deck $gds $top $base.lyrdb $base.log [file normalize [dict get $o -lydrc]]} items]} {
        dict set kcount $deck none
        lappend bad "KLayout $f: not checked: [lindex [split $items \n] 0]"
        continue
    }
    dict set kcount $deck [tcl::mathop::+ 0 {*}[dict values $items]]
    if {[dict get $kcount $deck] > $limit} { lappend bad "KLayout $f: [dict get $kcount $deck] errors $items" }
}
utfa_write [file join $out drc.rec] [dict create magic $mcount klayout [dict get $kcount mr] \
    klayout_lydrc [dict get $kcount lydrc] gds $gds wall_s [blk_since $t0]]
if {[llength $bad]} { puts "blockdrc $which $util: FAIL\n[join $bad \n]"; exit 1 }
puts "blockdrc $which $util: pass (Magic $mcount, KLayout sky130A_mr.drc [dict get $kcount mr], sky130A.lydrc [dict get $kcount lydrc])"
