#!/usr/bin/env tclsh
# Gate: UNMET.md lists exactly the cell targets not met and the requirement items not built.
#
# Targets are the `targets` entry of each cell's function file: sites N (LEF width), and per kit
# cell a ratio limit, read from the ratio tables of the compare report (each CI corner): `delay`
# on `worst delay ->OUT` (each output), `energy` on `total energy (driver included)`, `pdp` on
# `PDP` (driver energy included, x the worst delay over the outputs); `delay_to {OUT KIT KITOUT
# LIMIT}`: the cell's `worst delay ->OUT` over kit cell KIT's `worst delay ->KITOUT`, each from
# its own bench column of the report (KIT need not be the cell's counterpart: any section that has
# its column), rounded like the ratio tables (3 decimals). A missed target needs a row whose
# figure starts with "CELL KEY" (KEY: area, worst delay ->OUT, total energy (driver included),
# pdp, OUT delay / KIT KITOUT); a met one must have none. Other figure rows (block, benchmarks)
# are not judged, but each must start with a listed cell or the spec's block name.
#
# Bench figures are the rows of reports/bench.md (`make bench`) that have a target: one NOT met
# needs a row whose figure starts with the bench row's figure (e.g. `CI time`, `CELL tt Liberty
# CPU`), a met one must have none.
#
# Requirement items are the lines of spec/requirement_items.tcl (every cell, make target, corner
# and CI stage the requirements name; that file says when each kind of item is built). An item
# not built has exactly one row whose first column is the item id and whose third says "not built
# yet"; a built item has none. An item line that does not parse, or an UNMET.md row that names no
# item and no figure (or has not the table's four columns), is bad input naming the file and line.
#   tclsh flow/unmet.tcl ?-project DIR? ?-unmet FILE? ?-compare FILE? ?-items FILE? ?-bench FILE?
#   exit 0 pass, 1 fail, 2 bad input (a missing compare or bench report among it)
# -project: the project folder whose Makefile (cell list, CORNERS, make targets), cells/ (function
# files, LEFs), lib/, .ci/run and reports are judged (default this one); -unmet, -compare, -items
# and -bench default to its UNMET.md, reports/compare.md, spec/requirement_items.tcl and
# reports/bench.md.
source [file join [file dirname [info script]] common.tcl]

# Ratio tables of a compare report: dict "CELL / KIT" -> figure -> {corner value ...}.
proc ratio_tables {file} {
    set r [dict create]; set key ""; set corners {}
    foreach line [split [utfa_read $file] \n] {
        set cells [lmap x [lrange [split $line |] 1 end-1] { string trim $x }]
        if {[regexp {^ratio (\S+ / \S+)$} [lindex $cells 0] -> key]} { set corners [lrange $cells 2 end]; continue }
        if {![string match "|*" $line]} { set key ""; continue }
        if {$key eq "" || [string match "---*" [lindex $cells 0]]} continue
        foreach c $corners v [lrange $cells 2 end] { dict set r $key [lindex $cells 0] $c $v }
    }
    return $r
}

# Bench columns of a compare report's figure tables: dict "CELL CORNER" -> figure -> value, each
# column from the first section that has it.
proc figure_columns {file} {
    set r [dict create]; set cols {}
    foreach line [split [utfa_read $file] \n] {
        set cells [lmap x [lrange [split $line |] 1 end-1] { string trim $x }]
        if {![string match "|*" $line]} { set cols {}; continue }
        if {[lrange $cells 0 1] eq {figure unit}} {
            set cols [lmap c [lrange $cells 2 end] { expr {[dict exists $r $c] ? "" : $c} }]
            continue
        }
        if {![llength $cols] || [string match "---*" [lindex $cells 0]]} continue
        foreach c $cols v [lrange $cells 2 end] { if {$c ne ""} { dict set r $c [lindex $cells 0] $v } }
    }
    return $r
}

# Ratios per CI corner (3 decimals) of target `delay_to {OUT KIT KITOUT LIMIT}` of CELL, from the
# figure columns COLS of the compare report REPORT (named when a figure is missing).
proc delay_to_ratios {cell t cols {report "the compare report"}} {
    lassign $t out kit kout
    lmap c [spec ci_corners] {
        foreach {who fig} [list $cell "worst delay ->$out" $kit "worst delay ->$kout"] {
            if {![dict exists $cols "$who $c" $fig]} { utfa_die "no '$fig' figure of $who at $c" $report }
        }
        format %.3f [expr {double([dict get $cols "$cell $c" "worst delay ->$out"]) / [dict get $cols "$kit $c" "worst delay ->$kout"]}]
    }
}

# Target `delay_to` of CELL: {key reached met}; met when the largest ratio over the CI corners is
# within the limit.
proc delay_to {cell t cols {report "the compare report"}} {
    lassign $t out kit kout lim
    set vals [delay_to_ratios $cell $t $cols $report]
    list "$out delay / $kit $kout" "[join $vals { / }] x $kit $kout (limit $lim)" [expr {[tcl::mathfunc::max {*}$vals] <= $lim}]
}

# Figures of UNMET.md rows (first column).
proc unmet_rows {file} {
    set rows {}
    foreach line [split [utfa_read $file] \n] {
        if {[regexp {^\|\s*([^|]*?)\s*\|} $line -> f] && $f ne "figure" && ![string match ---* $f]} { lappend rows $f }
    }
    return $rows
}

# Ratio kinds of a `targets` entry: kind -> {ratio-table figure pattern, UNMET key ("" = the figure)}.
set ::target_kinds {
    delay  {"worst delay ->*" ""}
    energy {"total energy (driver included)" ""}
    pdp    {PDP pdp}
}

# {key reached-text met} for every target of CELL in project PROJ (its function file and, for
# `sites`, its LEF, both in PROJ/cells/CELL/), the ratios read from the compare report REPORT; a
# ratio target is met when the largest ratio over the CI corners (and its figures) is within it.
proc cell_targets {proj cell report} {
    set ratios [ratio_tables $report]
    set cols [figure_columns $report]
    set out {}
    set src [file join $proj cells $cell]
    set ffile [file join $src $cell.func.tcl]
    set t [dict get [utfa_func $cell $ffile] targets]
    foreach kind [dict keys $t] {
        if {$kind ni {sites delay_to} && ![dict exists $::target_kinds $kind]} {
            utfa_die "$cell: unknown target kind $kind (known: sites delay_to [dict keys $::target_kinds])" $ffile
        }
    }
    if {[dict exists $t sites]} {
        set lef [file join $src $cell.lef]
        if {![regexp {SIZE\s+(\S+)\s+BY} [utfa_read $lef] -> w]} { utfa_die "no SIZE" $lef }
        set n [expr {round($w / [spec template site_width])}]
        lappend out [list area "$n sites" [expr {$n <= [dict get $t sites]}]]
    }
    dict for {kind how} $::target_kinds {
        if {![dict exists $t $kind]} continue
        lassign $how pattern key
        lassign [dict get $t $kind] kit lim
        if {![dict exists $ratios "$cell / $kit"]} { utfa_die "no ratio table $cell / $kit" $report }
        set tab [dict get $ratios "$cell / $kit"]
        set figs [dict keys $tab $pattern]
        if {![llength $figs]} { utfa_die "no '$pattern' row in the ratio table $cell / $kit" $report }
        foreach fig $figs {
            set vals [dict values [dict get $tab $fig]]
            set met [expr {[tcl::mathfunc::max {*}$vals] <= $lim}]
            lappend out [list [expr {$key eq "" ? $fig : $key}] "[join $vals { / }] x $kit (limit $lim)" $met]
        }
    }
    if {[dict exists $t delay_to]} { lappend out [delay_to $cell [dict get $t delay_to] $cols $report] }
    return $out
}

# ---- Requirement items ----------------------------------------------------------------------

# The items of the item list FILE: a list of dicts {id section kind args line}. A line that is not
# a Tcl list of four elements (ID SECTION KIND ARGS) with a known kind and arguments of that kind
# is bad input naming FILE and the line.
proc requirement_items {file} {
    set items {}; set ids {}; set n 0
    set name {^[A-Za-z_][A-Za-z0-9_]*$}
    set target {^[A-Za-z0-9_][A-Za-z0-9_.-]*$}
    foreach line [split [utfa_read $file] \n] {
        incr n
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "#"} continue
        if {[catch {llength $t} len] || $len != 4} {
            utfa_die "an item is a Tcl list of four elements (ID SECTION KIND ARGS), not: $t" $file $n
        }
        lassign $t id section kind args
        if {![regexp $name $id]} { utfa_die "item id '$id' is not a name" $file $n }
        if {$id in $ids} { utfa_die "item $id listed twice" $file $n }
        if {[string trim $section] eq ""} { utfa_die "item $id names no requirement section" $file $n }
        if {[catch {llength $args} na] || !$na} { utfa_die "item $id: no arguments for kind $kind" $file $n }
        switch -- $kind {
            cell - swing {
                if {$na != 1 || ![regexp $name $args]} { utfa_die "item $id: kind $kind wants one cell name, not '$args'" $file $n }
            }
            corner {
                if {$na != 1 || ![dict exists [spec corners] $args]} {
                    utfa_die "item $id: kind corner wants one corner of the spec ([dict keys [spec corners]]), not '$args'" $file $n
                }
            }
            target - ci {
                set targets [expr {$kind eq "ci" ? $args : [lrange $args 0 0]}]
                foreach x $targets { if {![regexp $target $x]} { utfa_die "item $id: '$x' is not a make target" $file $n } }
                foreach f [expr {$kind eq "ci" ? {} : [lrange $args 1 end]}] {
                    if {[file pathtype $f] ne "relative" || ".." in [file split $f]} {
                        utfa_die "item $id: '$f' is not a path inside the project" $file $n
                    }
                }
            }
            default { utfa_die "item $id: unknown kind '$kind' (known: cell swing target corner ci)" $file $n }
        }
        lappend ids $id
        lappend items [dict create id $id section $section kind $kind args $args line $n]
    }
    if {![llength $items]} { utfa_die "no requirement items" $file }
    return $items
}

# `make -n TARGET` in the project folder PROJ: {1 ""} when the dry run exits 0, else {0 why}.
proc make_dry {proj target} {
    if {[catch {exec -ignorestderr make -C $proj --no-print-directory -n $target < /dev/null 2>@1} out]} {
        set lines [lsearch -all -inline -not -regexp [split $out \n] {^\s*$|^child process exited abnormally$}]
        set last [lindex $lines end]
        return [list 0 "make -n $target fails: [string trim $last]"]
    }
    return {1 ""}
}

# The Makefile's CORNERS of project PROJ, as make evaluates it.
proc make_corners {proj} {
    set rule {utfa-unmet-corners: ; @echo $(CORNERS)}
    if {[catch {exec -ignorestderr make -s -C $proj --no-print-directory --eval $rule utfa-unmet-corners < /dev/null 2>@1} out]} {
        utfa_die "make cannot evaluate CORNERS: [string map {\n { }} $out]" [file join $proj Makefile]
    }
    return [string trim $out]
}

# Whether ITEM is built in project PROJ (whose cell list is CELLS): {built why}.
proc item_built {item proj cells} {
    set args [dict get $item args]
    switch -- [dict get $item kind] {
        cell {
            if {$args ni $cells} { return {0 "not in the Makefile's cell list"} }
            if {![file isdirectory [file join $proj cells $args]]} { return [list 0 "in the cell list, but no folder cells/$args/"] }
            return [list 1 "in the cell list, with cells/$args/"]
        }
        swing {
            lassign [item_built [dict replace $item kind cell] $proj $cells] ok why
            if {!$ok} { return [list 0 "cell $args $why"] }
            set func [utfa_func $args [file join $proj cells $args $args.func.tcl]]
            set want [dict keys [spec corners]]
            if {![dict exists $func swing]} { return [list 0 "the function file of $args states no swing"] }
            set sw [dict get $func swing]
            if {[catch {dict keys $sw} have]} { return [list 0 "the swing entry of $args is not a dict of corners"] }
            set miss [lmap c $want { if {$c in $have} continue; set c }]
            if {[llength $miss]} { return [list 0 "the function file of $args states no swing at [join $miss {, }]"] }
            return [list 1 "swing of $args stated at [join $want {, }]"]
        }
        target {
            lassign [make_dry $proj [lindex $args 0]] ok why
            if {!$ok} { return [list 0 $why] }
            foreach f [lrange $args 1 end] {
                if {![file exists [file join $proj $f]]} { return [list 0 "make -n [lindex $args 0] runs, but no $f"] }
            }
            return [list 1 "make -n [lindex $args 0] runs[expr {[llength $args] > 1 ? ", with [join [lrange $args 1 end] {, }]" : ""}]"]
        }
        corner {
            set lib "lib/utfa__[spec corners $args liberty].lib"
            set have [make_corners $proj]
            if {$args ni $have} { return [list 0 "$args is not in the Makefile's CORNERS ($have)"] }
            if {![file exists [file join $proj $lib]]} { return [list 0 "$args is in CORNERS, but no $lib"] }
            return [list 1 "$args in CORNERS, $lib exists"]
        }
        ci {
            set run [file join $proj .ci run]
            set lines [split [utfa_read $run] \n]
            set prev -1; set prevstage ""
            foreach stage $args {
                lassign [make_dry $proj $stage] ok why
                if {!$ok} { return [list 0 $why] }
                set at -1; set n 0
                foreach line $lines {
                    incr n
                    if {[string match "#*" [string trimleft $line]]} continue
                    set words [regexp -all -inline {\S+} $line]
                    if {"make" in $words && $stage in $words} { set at $n; break }
                }
                if {$at < 0} { return [list 0 ".ci/run runs no `make $stage`"] }
                if {$at <= $prev} { return [list 0 ".ci/run runs `make $stage` (line $at) before `make $prevstage` (line $prev)"] }
                set prev $at; set prevstage $stage
            }
            return [list 1 ".ci/run runs make on [join $args {, }] in this order"]
        }
    }
}

# The rows of the UNMET.md table FILE: {line cells} per row (cells: the trimmed columns).
# The judged rows of a bench report (reports/bench.md, `make bench`): dict figure -> verdict (met
# or NOT met), for each row with a target; a row of the table that does not parse is bad input.
proc bench_rows {file} {
    set r [dict create]; set n 0
    foreach line [split [utfa_read $file] \n] {
        incr n
        if {![string match "|*" $line]} continue
        set c [lmap x [lrange [split $line |] 1 end-1] { string trim $x }]
        if {[lindex $c 0] eq "figure" || [string match ---* [lindex $c 0]]} continue
        if {[llength $c] != 7 || [lindex $c 6] ni {met {NOT met} -}} { utfa_die "not a bench row (7 columns, verdict met, NOT met or -)" $file $n }
        if {[lindex $c 5] ne "-"} { dict set r [lindex $c 0] [lindex $c 6] }
    }
    if {![dict size $r]} { utfa_die "no judged row" $file }
    return $r
}

proc unmet_table {file} {
    set rows {}; set n 0
    foreach line [split [utfa_read $file] \n] {
        incr n
        if {![string match "|*" [string trim $line]]} continue
        set cells [lmap x [lrange [split [string trim $line] |] 1 end-1] { string trim $x }]
        if {[lindex $cells 0] eq "figure" || [string match ---* [lindex $cells 0]]} continue
        lappend rows [list $n $cells]
    }
    return $rows
}

if {[info script] eq $::argv0} {
    set o [dict create -project $::utfa::root -unmet "" -compare "" -items "" -bench ""]
    foreach {k v} $argv {
        if {![dict exists $o $k]} { utfa_die "unknown option $k (known: [dict keys $o])" $::argv0 }
        if {$v eq ""} { utfa_die "option $k needs a value" $::argv0 }
        dict set o $k $v
    }
    set proj [file normalize [dict get $o -project]]
    if {![file isdirectory $proj]} { utfa_die "-project: no folder $proj" $::argv0 }
    foreach {k f} {-unmet UNMET.md -compare reports/compare.md -items spec/requirement_items.tcl -bench reports/bench.md} {
        if {[dict get $o $k] eq ""} { dict set o $k [file join $proj $f] }
    }
    # make runs the dry runs on its own, not as part of a calling make's jobs
    foreach v {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} { unset -nocomplain ::env($v) }
    set cells [utfa_cells [file join $proj Makefile]]
    set items [requirement_items [dict get $o -items]]
    # the reports every verdict below rests on: without one there is no verdict, only bad input
    foreach {k what target} {-compare "the compare report" verify-update -bench "the bench report" bench} {
        if {![file exists [dict get $o $k]]} { utfa_die "missing file ($what; `make $target` writes it)" [dict get $o $k] }
    }
    set table [unmet_table [dict get $o -unmet]]
    set bench [bench_rows [dict get $o -bench]]
    set ids [lmap i $items { dict get $i id }]
    # every row names an item (first column its id) or a figure (first word a listed cell or the block)
    set rows {}; set itemrows [dict create]
    foreach r $table {
        lassign $r n c
        set f [lindex $c 0]
        if {[llength $c] != 4} { utfa_die "a row of [llength $c] columns; the table has 4 (figure, target, reached, issue)" [dict get $o -unmet] $n }
        if {$f in $ids} { dict lappend itemrows $f [list $n [lindex $c 2]]; continue }
        set first [lindex [split $f " "] 0]
        if {[llength [lmap b [dict keys $bench] { if {[string match "$b*" $f]} { set b } else continue }]]} { lappend rows $f; continue }
        if {[string first " " $f] < 0 || ($first ni $cells && $first ne [spec block name])} {
            utfa_die "the row '$f' names no requirement item (of [dict get $o -items]) and no figure (a figure starts with a listed cell or [spec block name])" [dict get $o -unmet] $n
        }
        lappend rows $f
    }
    set bad {}
    foreach cell $cells {
        if {![dict exists [utfa_func $cell [file join $proj cells $cell $cell.func.tcl]] targets]} continue
        foreach t [cell_targets $proj $cell [dict get $o -compare]] {
            lassign $t key reached met
            set has [llength [lsearch -all -glob $rows "$cell $key*"]]
            puts "unmet: $cell $key: $reached: [expr {$met ? "met" : "NOT met"}], UNMET.md rows $has"
            if {$met && $has} { lappend bad "$cell $key is met ($reached) but UNMET.md lists it" }
            if {!$met && !$has} { lappend bad "$cell $key is not met ($reached) and UNMET.md has no row for it" }
        }
    }
    dict for {b verdict} $bench {
        set has [llength [lsearch -all -glob $rows "$b*"]]
        puts "unmet: bench $b: $verdict, UNMET.md rows $has"
        if {$verdict eq "met" && $has} { lappend bad "$b is met in [dict get $o -bench] but UNMET.md lists it" }
        if {$verdict ne "met" && !$has} { lappend bad "$b is not met in [dict get $o -bench] and UNMET.md has no row for it" }
    }
    foreach item $items {
        set id [dict get $item id]
        lassign [item_built $item $proj $cells] built why
        set mine [expr {[dict exists $itemrows $id] ? [dict get $itemrows $id] : {}}]
        set at [join [lmap r $mine { lindex $r 0 }] ,]
        puts "unmet: item $id ([dict get $item kind] [dict get $item args]): [expr {$built ? "built" : "not built"}] ($why), UNMET.md rows [llength $mine]"
        if {$built && [llength $mine]} { lappend bad "item $id is built ($why) but UNMET.md has a row for it (line $at)" }
        if {!$built && ![llength $mine]} { lappend bad "item $id is not built ($why) and UNMET.md has no row for it" }
        if {[llength $mine] > 1} { lappend bad "item $id has [llength $mine] rows in UNMET.md (lines $at); one is wanted" }
        if {!$built && [llength $mine] == 1 && [string first "not built yet" [lindex $mine 0 1]] < 0} {
            lappend bad "item $id: its UNMET.md row (line $at) does not say 'not built yet' in its reached column"
        }
    }
    foreach b $bad { puts "unmet: FAIL $b" }
    exit [expr {[llength $bad] ? 1 : 0}]
}
