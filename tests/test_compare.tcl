# Gate 13: the committed side-by-side report (reports/compare.md) equals the one regenerated
# from the bench runs of `make` (each figure within the Liberty regen tolerance), every row has
# real numbers, and the kit cell was extracted into build/ with its ports and parasitics.
source [file join [file dirname [info script]] lib.tcl]

set tcl [info nameofexecutable]
set cmp [file join $::utfa::root verify compare.tcl]
set report [file join $::utfa::root reports compare.md]
set rel [spec tolerances liberty_regen_rel]
# The pairs compared: each cell of the list with the kit cells of its `compare` entry.
proc cell_func_of {c} { utfa_celldata $c func cell_func }
set pairs {}
foreach c [utfa_cells] {
    dict for {k map} [dict get [cell_func_of $c] compare] { lappend pairs $c $k }
}

test committed-report-equals-regenerated {
    set d [scratch regen]
    must_pass $tcl $cmp -o [file join $d compare.md] {*}[utfa_cells]
    must_pass $tcl $cmp -diff $report [file join $d compare.md]
}

test every-row-has-real-numbers {
    set n 0
    foreach line [split [utfa_read $report] \n] {
        if {![string match "|*" $line] || [string match "|---*" $line]} continue
        set cells [lmap x [lrange [split $line |] 1 end-1] { string trim $x }]
        if {[lindex $cells 1] eq "unit"} continue
        foreach v [lrange $cells 2 end] {
            assert {[string is double -strict $v] && ![regexp -nocase {nan|inf} $v]} "not a number in: $line"
            if {![string match "energy *" [lindex $cells 0]]} { assert {$v > 0} "not positive in: $line" }
        }
        incr n
    }
    foreach {c k} $pairs {
        assert {[string first "## $c vs $k" [utfa_read $report]] >= 0} "no section $c vs $k"
        # the section's own table, then its ratio table
        set sec [lindex [regexp -inline "## $c vs $k\n(.*?)(\n## |$)" [utfa_read $report]] 1]
        set at [string first "| ratio $c / $k |" $sec]
        assert {$at >= 0} "$c vs $k: no ratio table"
        set figs [string range $sec 0 $at-1]; set ratio [string range $sec $at end]
        foreach need [list area "delay " "energy " "leakage avg" "input capacitance " "driver energy " "worst delay ->" \
                "worst delay |" "total energy |" "driver energy |" "total energy (driver included) |" "PDP |" "input capacitance (worst pin) |"] {
            assert {[string first "\n| $need" "\n$figs"] >= 0} "$c vs $k: no '$need' row"
        }
        foreach need {area "worst delay ->" "total energy (driver included) |" "PDP |" "input capacitance (worst pin) |" "leakage avg |"} {
            assert {[string first "\n| $need" $ratio] >= 0} "$c vs $k: no '$need' row in the ratio table"
        }
    }
    assert {$n >= 10} "only $n rows"
}

# Damaged copies of the committed report against itself: a figure 1.1 % off either way fails,
# 0.9 % off passes (the tolerance's own side); a non-number fails. Each failure is the gate's one
# FAIL line naming the section, the row and why.
# A copy with column COL of the first row matching ROW (a glob) changed by F: a factor, or =TEXT
# for a literal. Returns {file section label old new}.
proc damaged {name row col f} {
    set lines [split [utfa_read $::report] \n]
    set i [lsearch -glob $lines "| $row |*"]
    assert {$i >= 0} "no row $row"
    set sec [lindex [lsearch -all -inline -glob [lrange $lines 0 $i] "## *"] end]
    set cells [split [lindex $lines $i] |]
    set v [string trim [lindex $cells $col]]
    set new [if {[string match =* $f]} { string range $f 1 end } else { format %.6g [expr {$v * $f}] }]
    lset cells $col " $new "
    lset lines $i [join $cells |]
    set d [scratch $name]
    list [utfa_write [file join $d compare.md] [join $lines \n]] $sec [string trim [lindex $cells 1]] $v $new
}
# The gate on damaged copy DMG (from damaged) must fail on that figure alone: a line
# "FAIL SECTION LABEL: NEW vs OLD (limit L UNIT)" with L the tolerance of OLD, or for a
# non-number "FAIL SECTION LABEL: 'NEW' is not a real number".
proc diff_fails {dmg} {
    lassign $dmg f sec label old new
    set out [must_fail $::tcl $::cmp -diff $f $::report]
    set fails [lsearch -all -inline -glob [split $out \n] "FAIL *"]
    assert {[llength $fails] == 1 && [string match "*\ncompare -diff: 1 problems*" "\n$out"]} "not one FAIL line: $out"
    set l [lindex $fails 0]
    set head "FAIL $sec $label: "
    assert {[string first $head $l] == 0} "FAIL line '$l' does not name '$sec $label'"
    set why [string range $l [string length $head] end]
    if {![string is double -strict $new] || [regexp -nocase {nan|inf} $new]} {
        assert {$why eq "'$new' is not a real number"} "reason '$why'"
        return
    }
    assert {[regexp {^(\S+) vs (\S+) \(limit (\S+) (\S+)\)$} $why -> u v lim unit]} "reason '$why'"
    set floor [expr {$unit eq "ps" ? [spec tolerances liberty_regen_abs_ns] * 1e3 : 0.0}]
    assert {$u eq $new && $v eq $old && abs($lim - max($::rel * abs($old), $floor)) < 1e-9 * abs($old)} "reason '$why': want $new vs $old, limit [expr {max($::rel * abs($old), $floor)}]"
}
# (the first row of each kind; ROW is a glob pattern)
foreach row {"delay *" "leakage avg" "energy *" "driver energy *" "total energy (driver included)" "PDP"} {
    test "limits $row" {
        foreach f [list [expr {1 + $rel + 0.001}] [expr {1 - $rel - 0.001}]] {
            diff_fails [damaged out-$f $row 3 $f]
        }
        foreach f [list [expr {1 + $rel - 0.001}] [expr {1 - $rel + 0.001}]] {
            must_pass $tcl $cmp -diff [lindex [damaged in-$f $row 3 $f] 0] $report
        }
    }
}
test non-number-fails {
    diff_fails [damaged nan "leakage avg" 4 =nan]
    diff_fails [damaged dash "leakage avg" 4 =-]
}

# The summary: a section for each kit cell that two or more cells of the list are compared with
# (from their `compare` entries), no other; in each corner's table one line per such cell, its
# ratios those of the side-by-side sections (worst delay: over the outputs, from the figures).
proc users_of_kits {cells} {
    set by [dict create]
    foreach c $cells { dict for {k -} [dict get [cell_func_of $c] compare] { dict lappend by $k $c } }
    return $by
}
proc section {text title} { lindex [regexp -inline "## [string map {. \\.} $title]\n(.*?)(\n## |$)" $text] 1 }
proc table_row {text label} {
    foreach line [split $text \n] {
        set cells [lmap x [lrange [split $line |] 1 end-1] { string trim $x }]
        if {[lindex $cells 0] eq $label} { return [lrange $cells 2 end] }
    }
    error "no row '$label'"
}
test summary-for-kit-cells-of-two-or-more {
    set text [utfa_read $report]
    set corners [spec ci_corners]
    dict for {k users} [users_of_kits [utfa_cells]] {
        set sec [section $text "Summary beside $k"]
        if {[llength $users] < 2} { assert {$sec eq ""} "a summary for $k, which only $users is compared with"; continue }
        assert {$sec ne ""} "no summary for $k ($users)"
        set tables [lrange [split [string map [list "\n\n|" "\x01|"] $sec] \x01] 1 end]
        assert {[llength $tables] == [llength $corners]} "summary of $k: [llength $tables] tables for [llength $corners] corners"
        foreach c $corners t $tables {
            set rows [lrange [split [string trim $t] \n] 2 end]
            assert {[lmap r $rows { string trim [lindex [split $r |] 1] }] eq $users} "summary of $k, $c: lines for [lmap r $rows { string trim [lindex [split $r |] 1] }], not $users"
            set head [lmap x [lrange [split [lindex [split [string trim $t] \n] 0] |] 3 end-1] { string trim $x }]
            assert {$head eq [list area "worst delay" "total energy (driver included)" PDP "input capacitance (worst pin)" "leakage avg"]} "summary header: $head"
            set ci [lsearch $corners $c]
            foreach u $users {
                set vals [table_row $t $u]
                set sv [section $text "$u vs $k"]
                set ratio [string range $sv [string first "| ratio " $sv] end]
                set figs [string range $sv 0 [string first "| ratio " $sv]]
                foreach key $head v $vals {
                    if {$key eq "worst delay"} {
                        set w [lmap x [list $u $k] {
                            set col [expr {2 * $ci + ($x eq $k)}]
                            tcl::mathfunc::max {*}[lmap line [regexp -all -inline -line {^\| worst delay ->.*$} $figs] { lindex [lmap y [lrange [split $line |] 3 end-1] {string trim $y}] $col }]
                        }]
                        assert {abs($v - double([lindex $w 0]) / [lindex $w 1]) < 0.003} "summary of $k, $c, $u: worst delay $v vs [lindex $w 0] / [lindex $w 1]"
                    } else {
                        assert {$v eq [lindex [table_row $ratio $key] $ci]} "summary of $k, $c, $u: $key $v, ratio table [lindex [table_row $ratio $key] $ci]"
                    }
                }
            }
        }
    }
}

# The summary itself on made-up ratios: two cells beside one kit cell and one alone give one
# section, one table per corner, one line per cell in list order.
test summary-of-made-up-ratios {
    # (compare.tcl sourced runs nothing: its procs and key lists only)
    source $cmp
    set ratios [dict create]
    foreach cell {cellA cellB} f {1.0 2.0} {
        foreach kc [expr {$cell eq "cellA" ? {kitX kitY} : {kitX}}] {
            foreach c {tt ss} {
                foreach k $summary_keys { dict set ratios $cell $kc $c $k [expr {$f * ($c eq "tt" ? 0.5 : 0.25)}] }
            }
        }
    }
    set r [join [summary {cellA cellB} $ratios {tt ss}] \n]
    assert {[regexp -all {(?n)^## } $r] == 1 && [string match "*## Summary beside kitX*" $r]} "sections: $r"
    assert {[regexp -all -line {^\| (tt|ss): cell / kitX \| unit \|} $r] == 2} "tables: $r"
    set got [lsearch -all -inline -glob [split $r \n] "| cell*"]
    set want [lmap {cell v} {cellA 0.500 cellB 1.000 cellA 0.250 cellB 0.500} { format "| %s | - | %s |" $cell [join [lrepeat 6 $v] { | }] }]
    assert {$got eq $want} "lines: $got"
}

# The netlist the bench ran for counterpart K of cell C: a composite's (cells/C/K.sp) or the kit cell's.
proc kit_netlist {c k} {
    if {[file exists [file join [utfa_cellsrc $c] $k.sp]]} { return [file join $::utfa::build compare $c $k $k.spice] }
    file join $::utfa::build compare $k $k.pex.spice
}
# A composite of kit cells (flow/kit_composite.tcl) on a made-up wrapper of the first kit cell
# compared: its instance's nodes, named after the kit pins, come out in the extraction's port
# order; a wrapper whose instance lacks a node is bad input.
test composite-wired-by-pin-name {
    set k ""
    foreach {c kc} $pairs { if {![file exists [file join [utfa_cellsrc $c] $kc.sp]]} { set k $kc; break } }
    assert {$k ne ""} "no kit cell compared"
    set spice [string map [list "\n+" " "] [utfa_read [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]]
    regexp -line "^\\.subckt $k (.*)\$" $spice -> kp
    set ext [string map [list "\n+" " "] [utfa_read [file join $::utfa::build compare $k $k.pex.spice]]]
    regexp -line "^\\.subckt $k (.*)\$" $ext -> ep
    set ep [lsearch -all -inline -not -glob $ep *=*]
    assert {$ep ne $kp} "the extraction of $k keeps the kit's pin order: nothing to reorder"
    set d [scratch composite]
    set nodes [lmap p $kp { set x n_$p }]
    utfa_write $d/comp.sp ".subckt comp [join $nodes]\nXA [join $nodes] $k\n.ends comp\n"
    must_pass tclsh [file join $::utfa::root flow kit_composite.tcl] $c comp -sp $d/comp.sp -out $d/comp.spice
    assert {[regexp -line {^XA (.*) (\S+)$} [utfa_read $d/comp.spice] -> got]} "no instance in $d/comp.spice"
    assert {$got eq [join [lmap p $ep { set x n_$p }]]} "instance nodes $got, extraction order $ep"
    utfa_write $d/short.sp ".subckt comp [join $nodes]\nXA [join [lrange $nodes 1 end]] $k\n.ends comp\n"
    set rc [catch {exec tclsh [file join $::utfa::root flow kit_composite.tcl] $c comp -sp $d/short.sp -out $d/short.spice 2>@1} out opts]
    assert {$rc && [lindex [dict get $opts -errorcode] end] == 2} "a node short: $out"
    assert {[string match "utfa: $d/short.sp:*: XA has [expr {[llength $nodes] - 1}] nodes, the kit's $k [llength $kp] pins*" $out]} "a node short: $out"
}

test kit-cells-extracted-into-build {
    foreach {c k} $pairs {
        set f [kit_netlist $c $k]
        assert {[file exists $f]} "no $f: run make"
        set t [string map [list "\n+" " "] [utfa_read $f]]
        assert {[regexp -line "^\\.subckt $k (.*)$" $t -> ports]} "no .subckt $k in $f"
        # the kit cell's pins as the Utfa cell names them: every input, one output at least
        set f [cell_func_of $c]
        set map [dict get $f compare $k]
        set ports [lmap p $ports { expr {[dict exists $map $p] ? [dict get $map $p] : $p} }]
        foreach p [concat [dict get $f inputs] VGND VNB VPB VPWR] {
            assert {$p in $ports} "port $p missing from the extracted $k"
        }
        assert {[llength [lmap o [dict get $f outputs] { if {$o in $ports} {set o} else continue }]]} "$k has no output of $c"
        assert {[regexp -all -line {^X\S+ .*sky130_fd_pr__} $t] > 0} "no devices in $f"
        assert {[regexp -all -line {^C\S+ \S+ \S+ [0-9.]+f?$} $t] > 0} "no parasitic caps in $f"
    }
    # nothing written beside the kit's own views (composites: the kit cells they use extracted too)
    set kd [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
    assert {![llength [glob -nocomplain -directory [file join $kd mag] *.ext]]} "an .ext was written under PDK_ROOT"
    assert {![llength [glob -nocomplain -directory [file join $kd gds] *.ext]]} "an .ext was written under PDK_ROOT"
}

# A kit counterpart's bench run is shared (verify/kitruns.tcl, mk/verify.mk) only between cells
# that agree on what it simulates: the kit netlist (a composite is the cell's own), the pin map,
# inputs, outputs and functions; each sharing cell's results are its source's. A copy of the
# list whose second full adder has another pin map (or function) gets a run of its own.
proc kitruns {cells} { lmap r [exec tclsh [file join $::utfa::root verify kitruns.tcl] {*}$cells] { split $r : } }
test kit_runs_shared_only_where_the_simulation_is_the_same {
    set shared 0
    foreach r [kitruns [utfa_cells]] {
        lassign $r c k src
        if {$src eq $c} continue
        incr shared
        set fc [cell_func_of $c]; set fs [cell_func_of $src]
        foreach key {inputs outputs functions} { assert {[dict get $fc $key] eq [dict get $fs $key]} "$c shares $src's $k run with another $key" }
        assert {[dict get $fc compare $k] eq [dict get $fs compare $k]} "$c shares $src's $k run with another pin map"
        assert {![file exists [file join [utfa_cellsrc $c] $k.sp]]} "$c shares a composite $k"
        foreach corner [spec ci_corners] {
            set a [file join $::utfa::build compare $c $k $corner results.tcl]
            assert {[utfa_read $a] eq [utfa_read [file join $::utfa::build compare $src $k $corner results.tcl]]} "$a is not $src's run"
        }
    }
    assert {$shared} "no cell of the list shares a kit run (the full adders should)"
}
test kit_run_of_a_cell_that_differs_is_its_own {
    # the first cell that shares a run, with one pin of its map changed in a copy of its function file
    foreach r [kitruns [utfa_cells]] { lassign $r c k src; if {$src ne $c} break }
    assert {$src ne $c} "no shared run"
    set d [scratch kitrun]
    set f [cell_func_of $c]
    dict set f compare $k [dict merge [dict get $f compare $k] [list X_PLANT [lindex [dict get $f inputs] 0]]]
    set ff [utfa_write [file join $d $c.func.tcl] "dict set cell_func $c [list $f]\n"]
    # kitruns reads a cell's function from its folder: a copy of the project's cells with the changed file
    set proj [file join $d proj]
    file mkdir $proj/cells $proj/flow $proj/spec $proj/verify
    foreach x [list flow/common.tcl spec/utfa_spec.tcl verify/kitruns.tcl Makefile] { file copy [file join $::utfa::root $x] [file join $proj $x] }
    foreach cc [utfa_cells] { file copy [file join $::utfa::root cells $cc] [file join $proj cells $cc] }
    file copy -force $ff [file join $proj cells $c $c.func.tcl]
    set rows [lmap r [exec tclsh [file join $proj verify kitruns.tcl] {*}[utfa_cells]] { split $r : }]
    set mine [lsearch -inline -index 1 -exact [lsearch -all -inline -index 0 -exact $rows $c] $k]
    assert {[lindex $mine 2] eq $c} "$c with another pin map still shares: $mine"
}

done_tests
