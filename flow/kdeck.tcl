# The kit's two KLayout DRC decks, run and judged alike by the cell gate (flow/kdrc.tcl) and the
# block gate (flow/blockdrc.tcl). Source it after common.tcl.
#   mr     sky130A_mr.drc with its three switches (-rd feol=1 beol=1 offgrid=1): without them it
#          checks nothing. It codes npc.1/npc.2 but not npc.4 (npc to gate) nor poly.7 (s/d length).
#   lydrc  sky130A.lydrc, which codes both in its front-end group; the file as shipped sets
#          `FEOL = false`, so a copy with that one line set true is made under build/ (never under
#          $PDK_ROOT) and run instead. It has no top-cell switch: it checks the GDS's top cell.
# As a script: tclsh flow/kdeck.tcl copy OUT   writes that copy (make does, build/klayout/).
source [file join [file dirname [info script]] common.tcl]

namespace eval ::kdeck {
    variable decks {mr lydrc}
    variable file  [dict create mr sky130A_mr.drc lydrc sky130A.lydrc]
    # The copy's default place; -lydrc PATH in the gates names another (a test's damaged copy).
    variable copy  [file join $::utfa::build klayout sky130A_feol.lydrc]
    # Categories each deck lists only when every group the gate relies on ran: front end (poly.1a,
    # difftap.1, nsdm.1; npc.4 and poly.7 only in sky130A.lydrc), back end (li, m1) and off-grid.
    variable must [dict create \
        mr    {poly.1a difftap.1 nsdm.1 li.1 li.3 m1.1 m1.2 m1_OFFGRID li_OFFGRID} \
        lydrc {npc.4 poly.7 licon.15 li.3 m1.2 m1_OFFGRID li_OFFGRID}]
    # The kit's switch line and what the copy has in its place.
    variable off {^FEOL(\s*)=(\s*)false\M}
    variable on  {FEOL\1=\2true}
}

proc kdeck_kitfile {deck} { file join [utfa_kit] libs.tech klayout drc [dict get $::kdeck::file $deck] }

# The kit's sky130A.lydrc with its FEOL switch set true, written to OUT. Exactly one switch line.
proc kdeck_copy {out} {
    set lines [split [utfa_read [kdeck_kitfile lydrc]] \n]
    set hits [lsearch -all -regexp $lines $::kdeck::off]
    if {[llength $hits] != 1} { error "[kdeck_kitfile lydrc]: [llength $hits] `FEOL = false` lines, not one" }
    set i [lindex $hits 0]
    lset lines $i [regsub $::kdeck::off [lindex $lines $i] $::kdeck::on]
    utfa_write $out [join $lines \n]
}

# Why the copy PATH cannot stand for the kit deck with FEOL on ("" if it can): it must exist, carry
# one FEOL switch line reading true, and equal the kit's file but for that line.
proc kdeck_copy_fault {path} {
    if {![file exists $path]} { return "no deck copy $path (make it: tclsh flow/kdeck.tcl copy $path)" }
    set mine [split [utfa_read $path] \n]
    set sw [lsearch -all -inline -regexp $mine {^\s*FEOL\s*=}]
    if {[llength $sw] != 1} {
        return "deck copy $path has [llength $sw] FEOL switch lines, not one (the front-end rules, npc.4 and poly.7, need it)"
    }
    if {![regexp {^FEOL\s*=\s*true\M} [lindex $sw 0]]} {
        return "deck copy $path does not switch FEOL on ('[lindex $sw 0]': the front-end rules, npc.4 and poly.7, would not run)"
    }
    set kit [split [utfa_read [kdeck_kitfile lydrc]] \n]
    if {[llength $kit] != [llength $mine]} {
        return "deck copy $path has [llength $mine] lines, the kit's sky130A.lydrc [llength $kit]"
    }
    foreach a $kit b $mine {
        if {$a eq $b} continue
        if {[regexp $::kdeck::off $a] && [regsub $::kdeck::off $a $::kdeck::on] eq $b} continue
        return "deck copy $path differs from the kit's sky130A.lydrc beyond its FEOL switch: '$b'"
    }
    return ""
}

# A report database (.lyrdb) read strictly: the whole document, its top cell, its categories and
# per category its items. Errors say why it cannot be read.
proc kdeck_read {db} {
    if {![file exists $db]} { error "no report $db" }
    set x [utfa_read $db]
    if {![regexp {^<\?xml[^>]*>\s*<report-database>(.*)</report-database>\s*$} $x -> body]} {
        error "report $db is not a whole report database"
    }
    if {![regexp {<top-cell>([^<]*)</top-cell>} $body -> top]} { error "report $db names no top cell" }
    set cats [lmap {- c} [regexp -all -inline {<category>\s*<name>([^<]*)</name>} $body] {set c}]
    if {![regexp {<items>(.*)</items>|<items/>} $body -> items]} { error "report $db has no item list" }
    if {[regexp -all {<item>} $items] != [regexp -all {</item>} $items]} { error "report $db has a broken item" }
    set n [dict create]
    foreach {- it} [regexp -all -inline {<item>(.*?)</item>} $items] {
        if {![regexp {<category>'?([^<']*)'?</category>} $it -> c] || $c ni $cats} {
            error "report $db has an item of no listed category"
        }
        dict incr n $c
    }
    return [dict create top $top categories $cats items $n]
}

# Run DECK (mr | lydrc; LYDRC the copy to run for lydrc) on GDS's cell TOP; report DB, log LOG.
# Returns the items per category. Errors say why the deck did not check TOP: a failed run, no or a
# broken report, another top cell, a rule group that did not run.
proc kdeck_run {deck gds top db log {lydrc ""}} {
    file delete $db
    if {$deck eq "mr"} {
        set cmd [list klayout -b -r [kdeck_kitfile mr] -rd input=$gds -rd top_cell=$top -rd report=$db \
            -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=2]
    } else {
        if {$lydrc eq ""} { set lydrc $::kdeck::copy }
        set why [kdeck_copy_fault $lydrc]
        if {$why ne ""} { error $why }
        set cmd [list klayout -b -r $lydrc -rd input=$gds -rd report=$db]
    }
    utfa_run $log {*}$cmd
    set r [kdeck_read $db]
    if {[dict get $r top] ne $top} { error "report is for top cell '[dict get $r top]', not $top" }
    set missing [lmap c [dict get $::kdeck::must $deck] { expr {$c in [dict get $r categories] ? [continue] : $c} }]
    if {[llength $missing]} { error "rule groups did not run (no category $missing in $db)" }
    return [dict get $r items]
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 2 || [lindex $argv 0] ne "copy"} { utfa_die "usage: tclsh flow/kdeck.tcl copy OUT" $::argv0 }
    set out [file normalize [lindex $argv 1]]
    utfa_kit
    if {[string match [file normalize $::env(PDK_ROOT)]/* $out]} { utfa_die "the copy must not go under \$PDK_ROOT" $out }
    kdeck_copy $out
    set why [kdeck_copy_fault $out]
    if {$why ne ""} { file delete $out; utfa_die $why }
    puts "kdeck: wrote $out"
}
