# UNMET.md lists exactly the cell targets not met and the requirement items not built
# (flow/unmet.tcl), and the gate fails on damaged copies: a missed target's row removed, a row
# added for a met target, a ratio just past its limit (at the limit it is met), past it at one CI
# corner and under it at the others (each corner in turn: the largest over the corners is judged,
# so a gate that took the least or one corner fails the test), the compare report missing. The
# same plants for every target kind (sites, delay, energy, pdp, delay_to), met and missed, each in a
# project copy (the gate's -project) whose function file of one cell carries the planted targets.
# Every plant asserts the gate's own FAIL line and its reason (bad input: its error line naming the
# file, exit 2). The requirement items' plants are below.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::utfa::root flow unmet.tcl]

set job [file join $::utfa::root flow unmet.tcl]

# The gate with ARGS must fail (exit 1) with the line "unmet: FAIL REASON..." (REASON a prefix; the
# line must also hold each of MORE). Returns the output.
proc gate_fails {reason more args} {
    set rc [catch {exec -ignorestderr tclsh $::job {*}$args 2>@1} out opts]
    assert {$rc && [lindex [dict get $opts -errorcode] end] == 1} "expected exit 1 from the gate $args, got: [string range $out end-600 end]"
    set fl [lsearch -inline -glob [split $out \n] "unmet: FAIL [string map {* \\* ? \\? [ \\[ ] \\]} $reason]*"]
    assert {$fl ne ""} "no line 'unmet: FAIL $reason...' in: [string range $out end-800 end]"
    foreach m $more { assert {[string first $m $fl] >= 0} "the FAIL line lacks '$m': $fl" }
    return $out
}
# The gate with ARGS is bad input (exit 2) whose error line is "utfa: WHERE: REASON..." (WHERE:
# the file, or FILE:LINE).
proc gate_bad {where reason args} {
    set rc [catch {exec -ignorestderr tclsh $::job {*}$args 2>@1} out opts]
    assert {$rc && [lindex [dict get $opts -errorcode] end] == 2} "expected exit 2 from the gate $args, got: [string range $out end-600 end]"
    assert {[string first "utfa: $where: $reason" $out] >= 0} "no 'utfa: $where: $reason' in: [string range $out end-600 end]"
}


set unmet [file join $::utfa::root UNMET.md]
set report [file join $::utfa::root reports compare.md]
set judged {}
foreach c [utfa_cells] {
    if {[dict exists [utfa_func $c] targets]} {
        foreach t [cell_targets $::utfa::root $c $report] { lappend judged $c {*}$t }
    }
}

# The target kind of an UNMET key, and the ratio-table row it is read from.
proc kind_of {key} {
    if {$key eq "pdp"} { return pdp }
    if {$key eq "area"} { return area }
    if {[string match "* delay / *" $key]} { return delay_to }
    expr {[string match "worst delay*" $key] ? "delay" : "energy"}
}
proc ratio_row {key} { expr {$key eq "pdp" ? "PDP" : $key} }

test some_cell_has_targets {
    assert {[llength $judged]} "no cell of the list has targets"
}

test unmet_lists_exactly_the_missed_targets {
    must_pass tclsh $job
}

# Each target, each way: drop its row if it has one, else add one.
foreach {c key reached met} $judged {
    test "row_of/$c/$key" {
        set lines [split [utfa_read $unmet] \n]
        set i [lsearch -glob $lines "| $c $key*"]
        if {$i >= 0} {
            set lines [lreplace $lines $i $i]
            set why [list "$c $key is not met ($reached)" {"and UNMET.md has no row for it"}]
        } else {
            lappend lines "| $c $key | planted | $reached | - |"
            set why [list "$c $key is met ($reached)" {"but UNMET.md lists it"}]
        }
        set f [utfa_write [file join [scratch row] UNMET.md] [join $lines \n]]
        gate_fails {*}$why -unmet $f
    }
}

# The limit itself: the first ratio target set to its limit passes without a row, 0.001 above fails.
test ratio_at_and_past_the_limit {
    set d [scratch limit]
    foreach {c key reached met} $judged {
        if {[kind_of $key] ni {area delay_to}} break
    }
    set kind [kind_of $key]
    lassign [dict get [utfa_func $c] targets $kind] kit lim
    set text [utfa_read $report]
    set at [string first "| ratio $c / $kit |" $text]
    assert {$at >= 0} "no ratio table $c / $kit"
    utfa_write $d/UNMET.md [join [lsearch -all -inline -not -glob [split [utfa_read $unmet] \n] "| $c $key*"] \n]
    foreach {v verdict} [list $lim must_pass [expr {$lim + 0.001}] must_fail] {
        set i [string first "| [ratio_row $key] |" $text $at]
        set e [string first \n $text $i]
        set n [llength [lrange [split [string range $text $i $e-1] |] 3 end-1]]
        set vals [lrepeat $n [format %.3f $v]]
        set row "| [ratio_row $key] | - | [join $vals { | }] |"
        utfa_write $d/compare_$v.md [string replace $text $i $e-1 $row]
        if {$verdict eq "must_pass"} {
            must_pass tclsh $::job -unmet $d/UNMET.md -compare $d/compare_$v.md
        } else {
            gate_fails "$c $key is not met ([join $vals { / }] x $kit (limit $lim))" {"and UNMET.md has no row for it"} \
                -unmet $d/UNMET.md -compare $d/compare_$v.md
        }
    }
}

# The compare report missing is bad input naming it: given by -compare, and as the default
# reports/compare.md of a project copy without one.
test compare_report_missing {
    set f [file join [scratch compare-missing] compare.md]
    gate_bad $f "missing file (the compare report; `make verify-update` writes it)" -compare $f
    set d [project_copy proj-compare-missing reports]
    file delete [file join $d reports compare.md]
    gate_bad [file join $d reports compare.md] "missing file (the compare report" -project $d
}

# Each target kind planted in a project copy whose function file of the first cell with a kit
# counterpart carries it: the limit at the reached figure (met) and just below it (missed).
foreach c0 [utfa_cells] { if {[dict exists [utfa_func $c0] compare]} break }
set func0 [utfa_func $c0]
set kit0 [lindex [dict keys [dict get $func0 compare]] 0]
set ratios0 [ratio_tables $report]
set cols0 [figure_columns $report]
# a delay_to target for C0: its first output over the first kit cell's column in the report with
# that output (any section's), limit set per case
set out0 [lindex [dict get $func0 outputs] 0]
foreach col [dict keys $cols0] {
    set who [lindex $col 0]
    if {$who ni [utfa_cells] && [dict exists $cols0 $col "worst delay ->$out0"]} break
}
set dt0 [list $out0 $who $out0]
# A project copy (scratch proj-func-NAME) whose function file of C0 has targets T, everything else
# the project's; returns its folder, for the gate's -project.
proc func_copy {name t} {
    set d [project_copy proj-func-$name [list [file join cells $::c0]]]
    set f [file join $d cells $::c0 $::c0.func.tcl]
    file delete $f
    utfa_write $f "[list dict set cell_func $::c0 [dict replace $::func0 targets $t]]\n"
    return $d
}
# a copy of UNMET.md with a row for each of KEYS of cell C0 (besides its own rows)
proc unmet_with {name keys} {
    set lines [split [string trimright [utfa_read $::unmet] \n] \n]
    foreach k $keys { lappend lines "| $::c0 $k | planted | - | - |" }
    utfa_write [file join [scratch unmet-$name] UNMET.md] "[join $lines \n]\n"
}
# the figure a kind reaches (the largest over corners and outputs), and its plain limit
proc reached {kind} {
    if {$kind eq "delay_to"} { return [tcl::mathfunc::max {*}[delay_to_ratios $::c0 $::dt0 $::cols0]] }
    if {$kind eq "sites"} {
        regexp {SIZE\s+(\S+)\s+BY} [utfa_read [file join [utfa_cellsrc $::c0] $::c0.lef]] -> w
        return [expr {round($w / [spec template site_width])}]
    }
    set tab [dict get $::ratios0 "$::c0 / $::kit0"]
    set vals {}
    foreach fig [dict keys $tab [lindex [dict get $::target_kinds $kind] 0]] { lappend vals {*}[dict values [dict get $tab $fig]] }
    assert {[llength $vals]} "no $kind row in the ratio table $::c0 / $::kit0"
    return [tcl::mathfunc::max {*}$vals]
}
# A copy (scratch NAME) of the report in which the first figure of ratio KIND of C0 (delay,
# energy, pdp: its first ratio row in the table C0 / KIT0; delay_to: C0's own bench figure over
# the kit cell's, at each corner) is VALS, one per CI corner in the spec's order, with limit LIM.
# Returns {file key reached}: the gate's UNMET key of that figure and the reached text it prints.
proc target_report {kind name vals lim} {
    global c0 kit0 ratios0 dt0 cols0 report
    set lines [split [utfa_read $report] \n]
    set corners [spec ci_corners]
    if {$kind eq "delay_to"} {
        lassign $dt0 out kit kout
        set s [lsearch -glob $lines "## $c0 vs *"]
        set h [lsearch -start $s -glob $lines "| figure | unit |*"]
        set r [lsearch -start $s -glob $lines "| worst delay ->$out |*"]
        set head [lmap x [lrange [split [lindex $lines $h] |] 1 end-1] { string trim $x }]
        set row [split [lindex $lines $r] |]
        foreach c $corners x $vals {
            set k [expr {[lsearch -exact $head "$c0 $c"] + 1}]
            assert {$k > 0} "no column '$c0 $c' in the report's section $c0 vs ..."
            lset row $k " [format %.6g [expr {$x * [dict get $cols0 "$kit $c" "worst delay ->$kout"]}]] "
        }
        set key "$out delay / $kit $kout"
        set reached "[join $vals { / }] x $kit $kout (limit $lim)"
    } else {
        set fig [lindex [dict keys [dict get $ratios0 "$c0 / $kit0"] [lindex [dict get $::target_kinds $kind] 0]] 0]
        set t [lsearch -glob $lines "| ratio $c0 / $kit0 |*"]
        set r [lsearch -start $t -glob $lines "| $fig |*"]
        set head [lmap x [lrange [split [lindex $lines $t] |] 3 end-1] { string trim $x }]
        set row [split [lindex $lines $r] |]
        set shown {}
        foreach c $head {
            set i [lsearch -exact $corners $c]
            assert {$i >= 0} "corner column $c of the ratio table $c0 / $kit0 is no CI corner ($corners)"
            lset row [expr {[llength $shown] + 3}] " [lindex $vals $i] "
            lappend shown [lindex $vals $i]
        }
        set key [expr {$kind eq "pdp" ? "pdp" : $fig}]
        set reached "[join $shown { / }] x $kit0 (limit $lim)"
    }
    set f [utfa_write [file join [scratch $kind-$name] compare.md] [join [lreplace $lines $r $r [join $row |]] \n]]
    list $f $key $reached
}
# With the function copy FM (limit V of KIND): the figure at V at every corner passes, V + 0.001
# at every corner fails with the gate's reason.
proc limit_cases {kind v fm} {
    set n [llength [spec ci_corners]]
    lassign [target_report $kind limit-at [lrepeat $n [format %.3f $v]] $v] f
    must_pass tclsh $::job -project $fm -compare $f
    lassign [target_report $kind limit-past [lrepeat $n [format %.3f [expr {$v + 0.001}]]] $v] f key reached
    gate_fails "$::c0 $key is not met ($reached)" {"and UNMET.md has no row for it"} -project $fm -compare $f
}
foreach kind {sites delay energy pdp delay_to} {
    test "kind/$kind" {
        set v [reached $kind]
        set at [switch $kind { sites { set v } delay_to { list {*}$dt0 $v } default { list $kit0 $v } }]
        set below [switch $kind { sites { expr {$v - 1} } delay_to { list {*}$dt0 [expr {$v - 0.001}] } default { list $kit0 [expr {$v - 0.001}] } }]
        # met at the limit: no row passes, a row for each of its figures fails
        set fm [func_copy $kind-met [list $kind $at]]
        set targets [cell_targets $fm $c0 $report]
        set keys [lmap t $targets { lindex $t 0 }]
        assert {[llength $keys]} "no target of kind $kind judged"
        foreach t $targets { assert {[lindex $t 2]} "$kind at its own figure is not met: $t" }
        must_pass tclsh $job -project $fm
        foreach t $targets {
            lassign $t k reached
            gate_fails "$c0 $k is met ($reached)" {"but UNMET.md lists it"} -project $fm -unmet [unmet_with $kind-met-[incr n] [list $k]]
        }
        # missed just below: rows for all of its figures pass, each row removed fails
        set fx [func_copy $kind-missed [list $kind $below]]
        set missed [lmap t [cell_targets $fx $c0 $report] { if {![lindex $t 2]} { set t } else continue }]
        assert {[llength $missed]} "$kind just below its figure is met"
        set mkeys [lmap t $missed { lindex $t 0 }]
        must_pass tclsh $job -project $fx -unmet [unmet_with $kind-all $mkeys]
        foreach t $missed {
            lassign $t k reached
            gate_fails "$c0 $k is not met ($reached)" {"and UNMET.md has no row for it"} \
                -project $fx -unmet [unmet_with $kind-less-[incr n] [lsearch -all -inline -exact -not $mkeys $k]]
        }
        # a ratio just past the limit in a copy of the report fails; at the limit it passes
        if {$kind ne "sites"} { limit_cases $kind $v $fm }
    }
}

# The largest ratio over the CI corners is judged: with the limit at V, the figure just past V at
# one corner and well under it at the others fails, for each corner in turn (the case of the first
# corner above the last, and of the last above the first); at V at one corner and under it at the
# others it passes. A gate that judged the least ratio, or one corner's, passes one of the fails.
foreach kind {delay energy pdp delay_to} {
    test "max_over_corners/$kind" {
        set corners [spec ci_corners]
        set nc [llength $corners]
        assert {$nc >= 2} "the spec has [llength $corners] CI corner(s) ($corners): nothing to take the largest of"
        set v [reached $kind]
        set fm [func_copy $kind-corners [list $kind [list {*}[expr {$kind eq "delay_to" ? $dt0 : $kit0}] $v]]]
        set under [lrepeat $nc [format %.3f [expr {$v - 0.05}]]]
        for {set i 0} {$i < $nc} {incr i} {
            set c [lindex $corners $i]
            lassign [target_report $kind $c-at [lreplace $under $i $i [format %.3f $v]] $v] f
            must_pass tclsh $job -project $fm -compare $f
            lassign [target_report $kind $c-past [lreplace $under $i $i [format %.3f [expr {$v + 0.001}]]] $v] f key reached
            gate_fails "$c0 $key is not met ($reached)" {"and UNMET.md has no row for it"} -project $fm -compare $f
        }
    }
}

# delay_to on made-up figure columns: whole numbers of ps (as the report writes 1300) divide as reals
test delay_to_of_whole_figures {
    set cols [dict create]
    foreach c [spec ci_corners] { dict set cols "cellA $c" "worst delay ->S" 1027; dict set cols "kitX $c" "worst delay ->T" 1300 }
    assert {[delay_to_ratios cellA {S kitX T} $cols] eq [lrepeat [llength [spec ci_corners]] 0.790]} [delay_to_ratios cellA {S kitX T} $cols]
    assert {![lindex [delay_to cellA {S kitX T 0.789} $cols] 2] && [lindex [delay_to cellA {S kitX T 0.790} $cols] 2]} "limit 0.790"
}

test unknown_target_kind_is_bad_input {
    set d [func_copy bogus {speed {x 1}}]
    gate_bad [file join $d cells $c0 $c0.func.tcl] "$c0: unknown target kind speed" -project $d
}

# Options the gate does not know are bad input, the former test-only -func-CELL among them: a
# function file is planted only in a project copy.
test unknown_option_is_bad_input {
    gate_bad $job "unknown option -bogus" -bogus 1
    gate_bad $job "unknown option -func-$c0" -func-$c0 [file join [utfa_cellsrc $c0] $c0.func.tcl]
}

# ---- Requirement items (spec/requirement_items.tcl) -----------------------------------------
# UNMET.md holds exactly one "not built yet" row per item not built and none for a built one. The
# plants: a copy of UNMET.md without an item's row, with a row for a built item, with a row twice,
# with a row that does not say "not built yet"; project copies (build/tests/test_unmet/proj-NAME,
# every top-level entry linked, the changed ones made there) where an item gets built: a cell added
# to the copy's cell list with its folder faked, a swing stated in such a cell's function file, a
# make target with its file, the ff corner with its Liberty, CI's stages in .ci/run; the item list missing or garbled, an UNMET.md row that names
# nothing known. Each asserts the gate's own FAIL line (or, for bad input, its error line naming
# the file and line, exit 2).
set items_file [file join $::utfa::root spec requirement_items.tcl]
set items [requirement_items $items_file]
unset -nocomplain ::env(MAKEFLAGS) ::env(MFLAGS) ::env(MAKELEVEL)
# {id built why} per item, as the gate judges the project
set judged_items [lmap i $items { list [dict get $i id] {*}[item_built $i $::utfa::root [utfa_cells]] }]
proc items_of {kind} { lmap i $::items { if {[dict get $i kind] eq $kind} { set i } else continue } }
proc is_built {id} { lindex [lsearch -inline -index 0 -exact $::judged_items $id] 1 }
set built_ids [lmap j $judged_items { if {[lindex $j 1]} { lindex $j 0 } else continue }]
set unbuilt_ids [lmap j $judged_items { if {![lindex $j 1]} { lindex $j 0 } else continue }]
# the first item of KIND not built
proc unbuilt_of {kind} {
    foreach i [items_of $kind] { if {![is_built [dict get $i id]]} { return $i } }
    error "no item of kind $kind is left to build"
}

# The indices (0-based) of the lines of LINES (UNMET.md) that are rows of item ID.
proc item_lines {lines id} { lsearch -all -regexp $lines "^\\|\\s*[regsub -all {\W} $id {\\&}]\\s*\\|" }
# A copy of UNMET.md in scratch NAME made of LINES.
proc unmet_lines {name lines} { utfa_write [file join [scratch unmet-$name] UNMET.md] "[join $lines \n]\n" }
proc unmet_list {} { split [string trimright [utfa_read $::unmet] \n] \n }

# A copy of the Makefile in D with TEXT appended.
proc makefile_copy {d text} {
    utfa_write [file join $d Makefile] "[utfa_read [file join $::utfa::root Makefile]]\n$text"
}
# A make rule for each of TARGETS that does nothing.
proc noop_rules {targets} { join [lmap t $targets { format ".PHONY: %s\n%s:\n\t@true\n" $t $t }] "" }

test items/list_covers_the_cell_list {
    assert {[llength $items] && [llength $unbuilt_ids] && [llength $built_ids]} "items [llength $items], built [llength $built_ids]"
    set cellitems [lmap i [items_of cell] { dict get $i args }]
    foreach c [utfa_cells] { assert {$c in $cellitems} "cell $c of the cell list is no cell item of $items_file" }
    foreach k {cell swing target corner ci} { assert {[llength [items_of $k]]} "no item of kind $k" }
}

# Each item not built: its row removed fails naming it.
foreach id $unbuilt_ids {
    test items/row_removed/$id {
        set lines [unmet_list]
        set at [item_lines $lines $id]
        assert {[llength $at] == 1} "UNMET.md has [llength $at] rows for $id"
        set f [unmet_lines removed-$id [lreplace $lines $at $at]]
        gate_fails "item $id is not built (" {"and UNMET.md has no row for it"} -unmet $f
    }
}

# Each built item: a row added for it fails naming it and the row's line.
foreach id $built_ids {
    test items/row_for_built/$id {
        set lines [unmet_list]
        lappend lines "| $id | planted | not built yet | 12 |"
        set f [unmet_lines built-$id $lines]
        gate_fails "item $id is built (" [list "but UNMET.md has a row for it (line [llength $lines])"] -unmet $f
    }
}

test items/row_twice {
    set id [lindex $unbuilt_ids 0]
    set lines [unmet_list]
    set at [item_lines $lines $id]
    set f [unmet_lines twice [linsert $lines $at [lindex $lines $at]]]
    gate_fails "item $id has 2 rows in UNMET.md (lines [expr {$at + 1}],[expr {$at + 2}]); one is wanted" {} -unmet $f
}

test items/row_not_saying_not_built_yet {
    set id [lindex $unbuilt_ids 0]
    set lines [unmet_list]
    set at [item_lines $lines $id]
    set f [unmet_lines unsaid [lreplace $lines $at $at "| $id | planted | pending | 12 |"]]
    gate_fails "item $id: its UNMET.md row (line [expr {$at + 1}]) does not say 'not built yet'" {} -unmet $f
}

# A cell item added to a copy of the cell list, its folder (a function file) faked in the copy:
# built, so its row must go; without the row the copy passes.
test items/cell_list_adds_a_cell {
    set c [dict get [unbuilt_of cell] args]
    set d [project_copy proj-cell {Makefile cells}]
    makefile_copy $d "CELLS += $c\n"
    utfa_write [file join $d cells $c $c.func.tcl] "dict set cell_func $c {inputs {A} outputs {Y} functions {Y A}}\n"
    gate_fails "item $c is built (in the cell list, with cells/$c/)" {"but UNMET.md has a row for it"} -project $d
    set lines [unmet_list]
    set at [item_lines $lines $c]
    must_pass tclsh $job -project $d -unmet [unmet_lines cell-gone [lreplace $lines $at $at]]
    # the folder alone, without the cell list's line, builds nothing
    file delete [file join $d Makefile]
    file link -symbolic [file join $d Makefile] [file join $::utfa::root Makefile]
    must_pass tclsh $job -project $d
}

# A swing item: its cell added to a copy's cell list with a faked function file that states a
# swing at every spec corner but the last is not built; at every corner it is, and its row (and
# its cell's) must go.
test items/swing_stated {
    set it [unbuilt_of swing]
    set id [dict get $it id]; set c [dict get $it args]
    set d [project_copy proj-swing {Makefile cells}]
    makefile_copy $d "CELLS += $c\n"
    set ks [dict keys [spec corners]]
    set func [file join $d cells $c $c.func.tcl]
    set sw [join [lmap k $ks { list $k {Y 0.5} }]]
    utfa_write $func "dict set cell_func $c {inputs {A} outputs {Y} functions {Y A} swing {[lrange $sw 0 end-2]}}\n"
    set lines [unmet_list]
    set at [item_lines $lines $c]
    set lines [lreplace $lines $at $at]
    set out [must_pass tclsh $job -project $d -unmet [unmet_lines swing-cell $lines]]
    assert {[string first "item $id (swing $c): not built (the function file of $c states no swing at [lindex $ks end])" $out] >= 0} [string range $out end-800 end]
    utfa_write $func "dict set cell_func $c {inputs {A} outputs {Y} functions {Y A} swing {$sw}}\n"
    gate_fails "item $id is built (swing of $c stated at [join $ks {, }])" {"but UNMET.md has a row for it"} -project $d -unmet [unmet_lines swing-cell $lines]
    set at [item_lines $lines $id]
    must_pass tclsh $job -project $d -unmet [unmet_lines swing-both [lreplace $lines $at $at]]
}

# A target item: its rule alone (no file) is not built; rule and file are, and its row must go.
test items/target_built {
    set it [unbuilt_of target]
    set id [dict get $it id]
    set files [lrange [dict get $it args] 1 end]
    set d [project_copy proj-target {Makefile}]
    makefile_copy $d [noop_rules [lindex [dict get $it args] 0]]
    set out [must_pass tclsh $job -project $d]
    if {[llength $files]} {
        assert {[string match "*item $id (*not built (make -n * runs, but no [lindex $files 0])*" $out]} "the rule alone: [string range $out end-800 end]"
        foreach f $files {
            set top [lindex [file split $f] 0]
            project_own $d $top
            utfa_write [file join $d $f] "planted\n"
        }
    }
    gate_fails "item $id is built (make -n" {"but UNMET.md has a row for it"} -project $d
}

# The corner item: the corner in a copy's CORNERS alone is not built; with its Liberty faked in the
# copy's lib/ it is, and its row must go.
test items/corner_built {
    set it [unbuilt_of corner]
    set id [dict get $it id]; set k [dict get $it args]
    set lib lib/utfa__[spec corners $k liberty].lib
    set d [project_copy proj-corner {Makefile}]
    makefile_copy $d "CORNERS += $k\n"
    set out [must_pass tclsh $job -project $d]
    assert {[string first "item $id (corner $k): not built ($k is in CORNERS, but no $lib)" $out] >= 0} [string range $out end-800 end]
    project_own $d lib
    utfa_write [file join $d $lib] "planted\n"
    gate_fails "item $id is built ($k in CORNERS, $lib exists)" {"but UNMET.md has a row for it"} -project $d
    # the Liberty alone, the corner not in CORNERS, builds nothing
    makefile_copy $d ""
    must_pass tclsh $job -project $d
}

# The CI item: its stages as rules and run by a copy of .ci/run in reverse order are not built; in
# order they are, and its row must go.
test items/ci_stages_built {
    set it [unbuilt_of ci]
    set id [dict get $it id]; set stages [dict get $it args]
    set d [project_copy proj-ci {Makefile .ci/run}]
    makefile_copy $d [noop_rules $stages]
    set run [file join $d .ci run]
    set ci [string trimright [utfa_read [file join $::utfa::root .ci run]] \n]
    utfa_write $run "$ci\n[join [lmap s [lreverse $stages] { format "make %s" $s }] \n]\n"
    set out [must_pass tclsh $job -project $d]
    assert {[string match "*item $id (*not built (.ci/run runs `make [lindex $stages 1]` (line *) before `make [lindex $stages 0]`*" $out]} [string range $out end-800 end]
    utfa_write $run "$ci\n[join [lmap s $stages { format "make %s" $s }] \n]\n"
    gate_fails "item $id is built (.ci/run runs make on [join $stages {, }] in this order)" {"but UNMET.md has a row for it"} -project $d
}

test items/list_missing {
    set f [file join [scratch items-missing] requirement_items.tcl]
    gate_bad $f "missing file" -items $f
}

# Garbled item lists: the first item's line replaced by each bad line; the gate names the line.
set garbled {
    unbalanced   {ID "\{SECTION cell ID"               "an item is a Tcl list of four elements"}
    three        {ID {{SECTION} cell}                  "an item is a Tcl list of four elements"}
    kind         {ID {{SECTION} nosuchkind ID}         "item ID: unknown kind 'nosuchkind'"}
    cellargs     {ID {{SECTION} cell {a b}}            "item ID: kind cell wants one cell name"}
    corner       {ID {{SECTION} corner nocorner}       "item ID: kind corner wants one corner of the spec"}
    path         {ID {{SECTION} target {t ../outside}} "item ID: '../outside' is not a path inside the project"}
    section      {ID {{} cell ID}                      "item ID names no requirement section"}
    twice        {ID {DUP}                             "item ID listed twice"}
}
foreach {name case} $garbled {
    test items/list_garbled/$name {
        lassign $case _ body reason
        set lines [split [utfa_read $items_file] \n]
        set at [lsearch -regexp $lines {^[^#\s]}]
        set id [lindex [lindex $lines $at] 0]
        if {$body eq "DUP"} {
            set at2 [lsearch -start [expr {$at + 1}] -regexp $lines {^[^#\s]}]
            set lines [lreplace $lines $at2 $at2 [lindex $lines $at]]
            set at $at2
        } else {
            set lines [lreplace $lines $at $at "$id [string map [list ID $id SECTION section] $body]"]
        }
        set f [utfa_write [file join [scratch items-$name] requirement_items.tcl] [join $lines \n]]
        gate_bad "$f:[expr {$at + 1}]" [string map [list ID $id] $reason] -items $f
    }
}

# UNMET.md rows naming nothing known: an item id with a typo, a figure of a cell not in the cell
# list, a row of three columns.
test items/row_names_nothing_known {
    set id [lindex $unbuilt_ids 0]
    set c [dict get [unbuilt_of cell] args]
    set lines [unmet_list]
    set n [expr {[llength $lines] + 1}]
    foreach {name row reason} [list \
        typo "| ${id}x | planted | not built yet | 12 |" "the row '${id}x' names no requirement item" \
        figure "| $c area | planted | - | 12 |" "the row '$c area' names no requirement item" \
        columns "| $id | not built yet | 12 |" "a row of 3 columns; the table has 4"] {
        set f [unmet_lines nothing-$name [linsert $lines end $row]]
        gate_bad "$f:$n" $reason -unmet $f
    }
}

test items/bad_project_is_bad_input {
    set d [file join [scratch noproject] none]
    gate_bad $::job "-project: no folder" -project $d
}

done_tests
