# Gates 2 and 3: Magic DRC (flow/drc.tcl) and the kit's two KLayout decks (flow/kdrc.tcl:
# sky130A_mr.drc and sky130A.lydrc with FEOL on) on every cell and its context layouts, planted
# spacing/width faults just below and at the li1 and met1 rules, npc.4 and poly.7 shapes just past
# and at their rules, and sky130A.lydrc runs that did not check the layout (properties of the
# gates, not of a cell: planted in the first cell of the list). Each planted fault fails with the
# gate's FAIL line and the rule named on the row of the layout it was planted in.
# shard: 6 (tests/run.tcl runs this file as 6 processes side by side, lib.tcl test_mine)
source [file join [file dirname [info script]] lib.tcl]
source [file join $::utfa::root flow physical.tcl]
source [file join $::utfa::root flow kdeck.tcl]

set cells [utfa_cells]
set cell [lindex $cells 0]
set gds [file join $::utfa::build cells $cell $cell.gds]
set kit [utfa_kit]
set py [phys_python]
set plant [file join $::utfa::root tests plant.py]
proc flow {job args} { list tclsh [file join $::utfa::root flow $job.tcl] {*}$args }

# Rule values as the Magic tech file and the kit deck state them (um); both must agree.
proc tech_rule {pattern} {
    set t [utfa_read [file join [utfa_kit] libs.tech/magic/sky130A.tech]]
    if {![regexp $pattern $t -> v]} { error "rule not found in sky130A.tech: $pattern" }
    return [expr {$v / 1000.0}]  ;# drc scalefactor 10 on a 10 nm lambda: the values are in nm
}
proc deck_rule {pattern {deck sky130A_mr.drc}} {
    set t [utfa_read [file join [utfa_kit] libs.tech/klayout/drc/$deck]]
    if {![regexp $pattern $t -> v]} { error "rule not found in $deck: $pattern" }
    return $v
}
set rules [dict create]
test_setup rule_values_from_tech_and_deck {
    set magic [dict create \
        li1/width  [tech_rule {\swidth \*li (\d+) "Local interconnect width}] \
        li1/space  [tech_rule {\sspacing \*locali,rli \S+ (\d+) touching_ok\s*\\\s*"Local interconnect spacing}] \
        met1/width [tech_rule {\swidth \*m1,rm1 (\d+) "Metal1 width}] \
        met1/space [tech_rule {\sspacing allm1,m1fill \S+ (\d+) touching_ok "Metal1 spacing}]]
    set deck [dict create \
        li1/width  [deck_rule {li_outside_or_touching_areaidce\.width\(([0-9.]+),}] \
        li1/space  [deck_rule {li_outside_or_touching_areaidce\.space\(([0-9.]+),}] \
        met1/width [deck_rule {\sm1\.width\(([0-9.]+),}] \
        met1/space [deck_rule {non_huge_m1\.space\(([0-9.]+),}]]
    dict for {k v} $magic {
        assert {abs($v - [dict get $deck $k]) < 1e-9} "$k: Magic $v um, KLayout deck [dict get $deck $k] um"
    }
    set ::rules $magic
    assert {[dict get $magic li1/space] == 0.17 && [dict get $magic met1/width] == 0.14} "rules: $magic"
}

# npc.4 (npc to gate) and poly.7 (source/drain length) as sky130A.lydrc codes them, in its
# front-end group; sky130A_mr.drc has neither.
test_setup lydrc_rule_values {
    dict set ::rules npc.4 [deck_rule {npc\.separation\(gate, ([0-9.]+),[^\n]*"npc\.4"} sky130A.lydrc]
    dict set ::rules poly.7 [deck_rule {diff\.enclosing\(gate, ([0-9.]+),[^\n]*"poly\.7"} sky130A.lydrc]
    assert {[dict get $::rules npc.4] == 0.09 && [dict get $::rules poly.7] == 0.25} "rules: $::rules"
    set mr [utfa_read [file join [utfa_kit] libs.tech/klayout/drc/sky130A_mr.drc]]
    assert {![regexp {"npc\.4"|"poly\.7"} $mr]} "sky130A_mr.drc codes npc.4 or poly.7 now"
}

# The rows of a kdrc report: {layout deck top verdict {rule count ...}} per layout and deck.
proc kdrc_rows {rpt} {
    set rows {}
    foreach line [lrange [split [utfa_read $rpt] \n] 1 end] {
        if {[regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(ok|FAIL|NOT CHECKED)} $line -> l dk top v]} {
            lappend rows [list $l $dk $top $v {}]
        } elseif {[regexp {^\s+(\d+)\s+(.+)$} $line -> k rule] && [llength $rows]} {
            set r [lindex $rows end]
            lset rows end 4 [list {*}[lindex $r 4] $rule $k]
        }
    }
    return $rows
}
# The row of LAYOUT and DECK (file name) in kdrc report RPT.
proc kdrc_row {rpt layout deck} {
    foreach r [kdrc_rows $rpt] { if {[lindex $r 0] eq $layout && [lindex $r 1] eq $deck} { return $r } }
    error "$rpt has no row for $layout and $deck:\n[utfa_read $rpt]"
}

# Reports of the make run: every layout of every cell checked and clean, by Magic and both decks.
foreach c $cells {
    test reports_cover_cell_and_contexts/$c {
        # Magic's tap rules need a tap, so its lone-cell run is not a gate; the decks have no tap rule.
        set t [utfa_read [built $c drc.rpt]]
        assert {[string match "* cell $c from *" [lindex [split $t \n] 0]]} "drc.rpt is not of $c:\n$t"
        foreach l $::phys::contexts {
            assert {[regexp -line "^$l\\s+\\S+\\s+ok\\s" $t]} "drc.rpt: $l not reported clean:\n$t"
        }
        set rpt [built $c kdrc.rpt]
        assert {[string match "* cell $c from *" [lindex [split [utfa_read $rpt] \n] 0]]} "kdrc.rpt is not of $c"
        foreach l [list cell {*}$::phys::contexts] {
            foreach f {sky130A_mr.drc sky130A.lydrc} {
                lassign [kdrc_row $rpt $l $f] - - top v items
                assert {$v eq "ok" && $items eq ""} "kdrc.rpt: $l on $f not clean: $v $items"
            }
        }
        foreach ok {drc.ok kdrc.ok} { assert {[file exists [built $c $ok]]} }
    }
}

# The rows of a drc report: {layout top verdict {why count ...}} per layout, WHY Magic's message.
proc drc_rows {rpt} {
    set rows {}
    foreach line [lrange [split [utfa_read $rpt] \n] 1 end] {
        if {[regexp {^(\S+)\s+(\S+)\s+(ok|FAIL|NOT CHECKED)} $line -> l top v]} {
            lappend rows [list $l $top $v {}]
        } elseif {[regexp {^\s+(\d+)\s+(.+)$} $line -> k why] && [llength $rows]} {
            lset rows end 3 [list {*}[lindex $rows end 3] $why $k]
        }
    }
    return $rows
}

# A planted fault seen by Magic: OUT (drc.tcl's output) ends in its FAIL line, and the row of
# LAYOUT in OUTDIR/drc.rpt is FAIL with an error of rule TAG ("(TAG)" ends Magic's message).
proc drc_names {out outdir cell layout tag} {
    assert {[regexp -line "^drc: $cell FAILED\$" $out]} "no FAIL line:\n$out"
    foreach r [drc_rows $outdir/drc.rpt] {
        if {[lindex $r 0] ne $layout} continue
        set whys [dict keys [lindex $r 3]]
        assert {[lindex $r 2] eq "FAIL" && [llength [lsearch -all -glob $whys "*($tag)"]]} "drc.rpt row $layout: [lrange $r 2 end]"
        return
    }
    error "drc.rpt has no row $layout:\n[utfa_read $outdir/drc.rpt]"
}
# The same for the kit decks: the FAIL line, and the row of LAYOUT on DECK in OUTDIR/kdrc.rpt FAIL
# with items of rule TAG.
proc kdrc_names {out outdir cell layout deck tag} {
    assert {[regexp -line "^kdrc: $cell FAILED\$" $out]} "no FAIL line:\n$out"
    lassign [kdrc_row $outdir/kdrc.rpt $layout $deck] - - - verdict items
    assert {$verdict eq "FAIL" && [dict exists $items $tag]} "kdrc.rpt row $layout $deck: $verdict $items"
}

# layer -> {gds layer, Magic rule tag, deck rule tag} per kind
set tags {
    li1  {ld 67/20 space {li.3 li.3}   width {li.1 li.1}}
    met1 {ld 68/20 space {met1.2 m1.2} width {met1.1 m1.1}}
}
foreach layer {li1 met1} {
    foreach kind {space width} {
        test ${layer}_${kind}_below_rule_fails {
            set rule [dict get $::rules $layer/$kind]
            set v [format %.3f [expr {$rule - 0.005}]]
            set d [scratch ${layer}_${kind}_below]
            exec $py $plant $gds $cell $d/c.gds [dict get $tags $layer ld] $kind $v
            lassign [dict get $tags $layer $kind] mtag ktag
            set out [must_fail {*}[flow drc $cell -gds $d/c.gds -out $d -contexts taps]]
            drc_names $out $d $cell taps $mtag
            set out [must_fail {*}[flow kdrc $cell -gds $d/c.gds -out $d -contexts cell]]
            kdrc_names $out $d $cell cell sky130A_mr.drc $ktag
        }
        test ${layer}_${kind}_at_rule_passes {
            set v [format %.3f [dict get $::rules $layer/$kind]]
            set d [scratch ${layer}_${kind}_at]
            exec $py $plant $gds $cell $d/c.gds [dict get $tags $layer ld] $kind $v
            must_pass {*}[flow drc $cell -gds $d/c.gds -out $d -contexts taps]
            must_pass {*}[flow kdrc $cell -gds $d/c.gds -out $d -contexts cell]
        }
    }
}

# npc.4 and poly.7 planted one 5 nm grid step past the rule fail the gate on sky130A.lydrc, naming
# the rule (sky130A_mr.drc does not see them); their twins at the rule pass both decks. npc: the
# cell's npc edge nearest a gate (at least 0.1 away) moved out to VALUE from it; poly.7: a lone
# device whose diffusion reaches VALUE past its gate (tests/plant.py).
foreach {rule ld kind} {npc.4 95/20 npc poly.7 65/20 sd} {
    test ${rule}_below_rule_fails {
        set v [format %.3f [expr {[dict get $::rules $rule] - 0.005}]]
        set d [scratch ${rule}_below]
        exec $py $plant $gds $cell $d/c.gds $ld $kind $v
        set out [must_fail {*}[flow kdrc $cell -gds $d/c.gds -out $d -contexts cell]]
        assert {[regexp -line "^kdrc: $cell FAILED\$" $out]} "no FAIL line:\n$out"
        lassign [kdrc_row $d/kdrc.rpt cell sky130A.lydrc] - - - verdict items
        assert {$verdict eq "FAIL" && [dict exists $items $rule]} "sky130A.lydrc did not name $rule: $verdict $items\n$out"
        lassign [kdrc_row $d/kdrc.rpt cell sky130A_mr.drc] - - - verdict items
        assert {$verdict eq "ok"} "sky130A_mr.drc: $verdict $items"
    }
    test ${rule}_at_rule_passes {
        set v [format %.3f [dict get $::rules $rule]]
        set d [scratch ${rule}_at]
        exec $py $plant $gds $cell $d/c.gds $ld $kind $v
        set out [must_pass {*}[flow kdrc $cell -gds $d/c.gds -out $d -contexts cell]]
        assert {[regexp -line "^kdrc: $cell clean\$" $out]} $out
    }
}

# sky130A.lydrc must have checked the layout. A klayout in front of the real one (test damage in
# DIR/bin, first on PATH) for the copy's run removes its report, cuts it in half, or runs the kit's
# file as shipped (FEOL off: no npc.4, poly.7, licon.15); the copy itself missing, without its FEOL
# line, with it false (the kit's file), or with another line changed. Each fails the gate on that
# deck, naming why.
proc klayout_in_front {dir how} {
    set real [lindex [auto_execok klayout] 0]
    set shipped [file join [utfa_kit] libs.tech/klayout/drc/sky130A.lydrc]
    utfa_write $dir/bin/klayout [string map [list @HOW@ $how @REAL@ $real @SHIPPED@ $shipped] {#!/bin/bash
# Deliberate test damage (tests/test_drc.tcl): runs KLayout with the gate's arguments; for a run of a
# sky130A.lydrc copy it then does @HOW@ (noreport: removes the report; cut: keeps its first half;
# shipped: runs the kit's file as shipped, FEOL off, instead of the copy).
args=(); rep=; lyd=0
for a in "$@"; do
    case "$a" in
        report=*) rep="${a#report=}" ;;
        *.lydrc) lyd=1; [ @HOW@ = shipped ] && a="@SHIPPED@" ;;
    esac
    args+=("$a")
done
"@REAL@" "${args[@]}"; rc=$?
if [ $lyd = 1 ] && [ -f "$rep" ]; then
    case @HOW@ in
        noreport) rm -f "$rep" ;;
        cut) head -c $(( $(stat -c %s "$rep") / 2 )) "$rep" > "$rep.cut" && mv "$rep.cut" "$rep" ;;
    esac
fi
exit $rc
}]
    file attributes $dir/bin/klayout -permissions 0755
}
set kitdeck [utfa_read [file join $kit libs.tech/klayout/drc/sky130A.lydrc]]
set copy [expr {[file exists $::kdeck::copy] ? [utfa_read $::kdeck::copy] : ""}]
foreach {case why} {
    noreport {no report }
    cut      {is not a whole report database}
    shipped  {rule groups did not run (no category npc.4 poly.7 licon.15 in }
    nocopy   {no deck copy }
    noswitch {has 0 FEOL switch lines, not one}
    off      {does not switch FEOL on}
    edited   {differs from the kit's sky130A.lydrc beyond its FEOL switch}
} {
    test lydrc_not_run_fails/$case {
        set d [scratch lydrc_$case]
        set envs {}; set deck $::kdeck::copy
        switch $case {
            noreport - cut - shipped { klayout_in_front $d $case; set envs [list PATH=$d/bin:$::env(PATH)] }
            nocopy   { set deck $d/none.lydrc }
            noswitch { set deck [utfa_write $d/c.lydrc [regsub -line {^FEOL\s*=.*\n} $::copy ""]] }
            off      { set deck [utfa_write $d/c.lydrc $::kitdeck] }
            edited   { set deck [utfa_write $d/c.lydrc [string map {threads(4) threads(8)} $::copy]] }
        }
        if {$case in {noswitch edited}} { assert {[utfa_read $deck] ne $::copy} "case $case changed nothing" }
        set out [must_fail env {*}$envs {*}[flow kdrc $cell -gds $gds -out $d -contexts cell -lydrc $deck]]
        assert {[regexp -line "^kdrc: $cell FAILED\$" $out]} "no FAIL line:\n$out"
        lassign [kdrc_row $d/kdrc.rpt cell sky130A.lydrc] - - - verdict
        assert {$verdict eq "NOT CHECKED"} "sky130A.lydrc row: $verdict"
        assert {[string first $why $out] >= 0 && [string first $why [utfa_read $d/kdrc.rpt]] >= 0} "reason '$why' not given:\n$out"
        lassign [kdrc_row $d/kdrc.rpt cell sky130A_mr.drc] - - - verdict
        assert {$verdict eq "ok"} "sky130A_mr.drc row: $verdict"
    }
}

# The context layouts carry the cell's own errors (they are built from the copy, and Magic checks
# them flattened), not only the errors where cells touch.
test contexts_see_the_cells_errors {
    set d [scratch ctx_cell_error]
    exec $py $plant $gds $cell $d/c.gds 67/20 space 0.165
    set out [must_fail {*}[flow drc $cell -gds $d/c.gds -out $d -contexts taps]]
    drc_names $out $d $cell taps li.3
    set out [must_fail {*}[flow kdrc $cell -gds $d/c.gds -out $d -contexts inv]]
    kdrc_names $out $d $cell inv sky130A_mr.drc li.3
}

# A li1 rect just right of the outline is clean alone; its left-right mirror in the abutment array
# sits VALUE away: below the rule the array must fail, at the rule it must pass. (A mirrored pair's
# gap is twice a 5 nm-grid offset, so the step below the rule is 10 nm here.)
foreach {name v verdict} {abutment_below_rule_fails 0.16 must_fail abutment_at_rule_passes 0.17 must_pass} {
    test $name {
        set d [scratch $name]
        exec $py $plant $gds $cell $d/c.gds 67/20 abut $v
        must_pass {*}[flow drc $cell -gds $d/c.gds -out $d/alone -contexts taps]
        set out [$verdict {*}[flow drc $cell -gds $d/c.gds -out $d -contexts array]]
        if {$verdict eq "must_fail"} { drc_names $out $d $cell array li.3 }
        set out [$verdict {*}[flow kdrc $cell -gds $d/c.gds -out $d -contexts array]]
        if {$verdict eq "must_fail"} { kdrc_names $out $d $cell array sky130A_mr.drc li.3 }
    }
}

# The contexts meet each pair of cell edges: right|right (array), right|left (two unflipped cells,
# as a placer abuts them most often) and left|left (abut).
test contexts_meet_every_pair_of_edges {
    set ctx [phys_parse_contexts [utfa_read [file join $::utfa::build cells $cell context contexts.txt]]]
    set pairs {}
    foreach c {array abut} {
        lassign [dict get $ctx $c] g top
        lappend pairs {*}[split [string trim [exec $py [file join $::utfa::root tests edge_pairs.py] $g $top $cell]] \n]
    }
    assert {[lsort -unique $pairs] eq {left|left right|left right|right}} "edge pairings in the contexts: $pairs"
}

# Kit rows sharing the outer VGND rails (context rows): the cell's own bottom-rail li1 and mcons
# erased and a li1 rect VALUE above that band: clean alone; VALUE from the strap of the kit row
# below, so below the rule the rows context must fail, at the rule it must pass.
foreach {name v verdict} {rows_below_rule_fails 0.165 must_fail rows_at_rule_passes 0.17 must_pass} {
    test $name {
        set d [scratch $name]
        exec $py $plant $gds $cell $d/c.gds 67/20 rows $v
        must_pass {*}[flow drc $cell -gds $d/c.gds -out $d/alone -contexts taps]
        must_pass {*}[flow kdrc $cell -gds $d/c.gds -out $d/alone -contexts cell]
        set out [$verdict {*}[flow drc $cell -gds $d/c.gds -out $d -contexts rows]]
        if {$verdict eq "must_fail"} { drc_names $out $d $cell rows li.3 }
        set out [$verdict {*}[flow kdrc $cell -gds $d/c.gds -out $d -contexts rows]]
        if {$verdict eq "must_fail"} { kdrc_names $out $d $cell rows sky130A_mr.drc li.3 }
    }
}

# A top cell that is not in the GDS must fail, not fall back to another cell (kdrc.tcl also checks
# the top cell named in each .lyrdb; Magic's run must report the flattened copy of that cell).
test top_cell_is_checked {
    set d [scratch topcell]
    file copy $gds $d/c.gds
    set out [must_fail {*}[flow kdrc utfa_no_such_cell -gds $d/c.gds -out $d -contexts cell]]
    assert {[regexp -line {^kdrc: utfa_no_such_cell FAILED$} $out]} "no FAIL line:\n$out"
    assert {[regexp {utfa_no_such_cell not found|not utfa_no_such_cell} $out]} $out
    # sky130A.lydrc has no top-cell switch: it checks the GDS's own top cell, which is not the one named
    assert {[string match "*sky130A.lydrc: report is for top cell '$cell', not utfa_no_such_cell*" $out]} $out
    foreach f {sky130A_mr.drc sky130A.lydrc} {
        assert {[lindex [kdrc_row $d/kdrc.rpt cell $f] 3] eq "NOT CHECKED"} "kdrc.rpt row cell $f: [kdrc_row $d/kdrc.rpt cell $f]"
    }
    set out [must_fail {*}[flow drc utfa_no_such_cell -gds $d/c.gds -out $d -contexts cell]]
    assert {[regexp -line {^drc: utfa_no_such_cell FAILED$} $out]} "no FAIL line:\n$out"
    assert {[string match "*drc: cell: Magic did not complete the check of utfa_no_such_cell*" $out]} $out
    assert {[lindex [lindex [drc_rows $d/drc.rpt] 0] 2] eq "NOT CHECKED"} [utfa_read $d/drc.rpt]
}

test unknown_kit_is_nokit {
    set d [scratch nokit]
    foreach job {drc kdrc context xor} {
        set out [must_fail env PDK_ROOT=$d {*}[flow $job $cell -gds $gds -out $d]]
        assert {[string match "*nokit*" $out]} "$job: $out"
    }
}

test bad_option_is_bad_input {
    foreach job {drc kdrc} {
        set rc [catch {exec tclsh {*}[lrange [flow $job $cell -bogus 1] 1 end] 2>@1} out opts]
        assert {$rc && [lindex [dict get $opts -errorcode] end] == 2} "$job: expected exit 2: $out"
        assert {[string match "*unknown option -bogus*" $out]} "$job: $out"
    }
}

done_tests
