#!/usr/bin/env tclsh
# Gate 3: the kit's two KLayout decks (flow/kdeck.tcl) on the cell and on each context layout
# (flow/context.tcl): sky130A_mr.drc (feol+beol+offgrid) and sky130A.lydrc with its front-end group
# switched on (a copy under build/; it alone codes npc.4 and poly.7). Zero items required in every
# report database (.lyrdb) of both. A deck that did not check the layout fails it: no or a broken
# report, a report of another top cell, a rule group absent (kdeck_run says which).
# usage: tclsh flow/kdrc.tcl CELL ?-gds PATH? ?-out DIR? ?-contexts {cell taps array abut inv rows}?
#                                 ?-lydrc COPY?
# Report: OUT/kdrc.rpt (OUT defaults to build/cells/CELL), one row per layout and deck, each rule
# with items below its row. Exit 0 clean, 1 errors, 2 bad input.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] physical.tcl]
source [file join [file dirname [info script]] kdeck.tcl]

lassign [phys_setup $argv [list -gds "" -out "" -contexts [list cell {*}$::phys::contexts] -lydrc ""]] \
    o cell gds out layouts
set lydrc [file normalize [utfa_opt $o -lydrc $::kdeck::copy]]

set wdir [file join $out kdrc]
file mkdir $wdir
set bad 0; set rpt {}
foreach {name lt} $layouts {
    lassign $lt lgds top
    foreach deck $::kdeck::decks {
        set f [dict get $::kdeck::file $deck]
        set base [file join $wdir $name.$deck]
        if {[catch {kdeck_run $deck $lgds $top $base.lyrdb $base.log $lydrc} items]} {
            puts "kdrc: $name: $f: $items"
            incr bad; lappend rpt [format "%-6s %-15s %-28s NOT CHECKED (%s)" $name $f $top [lindex [split $items \n] 0]]
            continue
        }
        set n [tcl::mathop::+ 0 {*}[dict values $items]]
        if {$n} { incr bad }
        lappend rpt [format "%-6s %-15s %-28s %-4s items %d" $name $f $top [expr {$n ? "FAIL" : "ok"}] $n]
        dict for {c k} $items { lappend rpt "    $k  $c" }
    }
}
phys_finish kdrc $cell $out "KLayout kit decks sky130A_mr.drc (feol beol offgrid) and sky130A.lydrc\
 (FEOL on: $lydrc), cell $cell from $gds" $rpt $bad
