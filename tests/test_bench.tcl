# The bench report (reports/bench.md, flow/benchreport.tcl from the times `make bench` measured)
# and its hold on UNMET.md (flow/unmet.tcl): a figure at its target is met, one just past it is
# not, for a cell's tt Liberty and for each term of the CI target (wall, CPU, every stage passing);
# a time file missing or garbled is bad input naming the file; a bench row not met
# without its UNMET.md row, or met with one, fails the unmet gate; a bench report garbled fails it.
source [file join [file dirname [info script]] lib.tcl]

set report [file join $::utfa::root flow benchreport.tcl]
set unmetjob [file join $::utfa::root flow unmet.tcl]
set cells [utfa_cells]
set limits {-char-cpu 60 -ci-wall 900 -ci-cpu 5400}
proc climit {cell} { set f [utfa_func $cell]; expr {[dict exists $f liberty_cpu_s] ? [dict get $f liberty_cpu_s] : 60} }

# A times folder NAME: each cell's tt Liberty at its limit less 1 s, every CI stage passed, the CI
# 800 s wall and 5000 s CPU; OVER is a dict of files to replace (name -> text).
proc times_dir {name {over {}}} {
    set d [scratch $name]
    utfa_write $d/cores "8\n"
    utfa_write $d/driver.time "2.4 2.1 0.2\n"
    foreach c $::cells { utfa_write $d/char_$c.time "20 [expr {[climit $c] - 1}] 0\n" }
    foreach s {cells char verify block tests} { utfa_write $d/ci/$s.time "100 900 100\n"; utfa_write $d/ci/$s.rc "0\n" }
    utfa_write $d/ci/total.wall "800\n"
    dict for {f t} $over { utfa_write $d/$f $t }
    return $d
}
proc write_report {d} { exec tclsh $::report -dir $d {*}$::limits -out $d/bench.md 2>@1; utfa_read $d/bench.md }
proc verdict_of {text figure} {
    foreach line [split $text \n] {
        set c [lmap x [lrange [split $line |] 1 end-1] { string trim $x }]
        if {[lindex $c 0] eq $figure} { return [lindex $c 6] }
    }
    error "no row '$figure' in:\n$text"
}

set c0 [lindex $cells 0]
test cell_liberty_at_and_just_past_its_target {
    set lim [climit $c0]
    foreach {cpu want} [list $lim met [expr {$lim + 0.1}] {NOT met}] {
        set t [write_report [times_dir lib-$cpu [dict create char_$c0.time "20 $cpu 0\n"]]]
        assert {[verdict_of $t "$c0 tt Liberty CPU"] eq $want} "$cpu s: [verdict_of $t "$c0 tt Liberty CPU"]"
        # the other cells stay met
        foreach c [lrange $cells 1 end] { assert {[verdict_of $t "$c tt Liberty CPU"] eq "met"} }
    }
}

# each term of the CI target alone just past, the other at its limit
foreach {name wall cpus want} {at 900 {900 900 900 900 1800} met wall 901 {900 900 900 900 1800} {NOT met} cpu 900 {900 900 900 900 1801} {NOT met}} {
    test ci_time_$name {
        set over [dict create ci/total.wall "$::wall\n"]
        foreach s {cells char verify block tests} c $::cpus { dict set over ci/$s.time "100 $c 0\n" }
        set t [write_report [times_dir ci-$::name $over]]
        assert {[verdict_of $t "CI time"] eq $::want} "wall $::wall, CPU [tcl::mathop::+ {*}$::cpus]: [verdict_of $t "CI time"]"
    }
}

# a stage that failed: its row says so and the CI meets nothing, its times under the limits
test ci_time_failed_stage {
    set t [write_report [times_dir ci-failed [dict create ci/block.rc "2\n"]]]
    assert {[verdict_of $t "CI time"] eq "NOT met"} [verdict_of $t "CI time"]
    assert {[string match "*`make -j8 block (exit 2)`*" $t]} $t
}

foreach {name file text why} {
    missing  char_X.time  ""            "missing file"
    garbled  ci/char.time "12.5 oops\n" "not 'wall user system'"
    failed   ci/block.rc  "two\n"       "not an exit status"
    cores    cores        "eight\n"     "not a core count"
} {
    test bad_input_$name {
        set f [string map [list X $::c0] $file]
        set d [times_dir bad-$name]
        if {$name eq "missing"} { file delete $d/$f } else { utfa_write $d/$f $text }
        set rc [catch {exec tclsh $::report -dir $d {*}$::limits -out $d/bench.md 2>@1} out opts]
        assert {$rc && [lindex [dict get $opts -errorcode] end] == 2} "exit: $out"
        assert {[string match "utfa: $d/$f: $why*" $out]} $out
        assert {![file exists $d/bench.md]} "a report was written"
    }
}

# The unmet gate on a bench report copy: the committed UNMET.md and the report's verdicts must agree.
proc unmet_rows {} {
    set rows {}
    foreach line [split [utfa_read [file join $::utfa::root UNMET.md]] \n] {
        set c [lmap x [lrange [split $line |] 1 end-1] { string trim $x }]
        if {[llength $c] == 4} { lappend rows [lindex $c 0] }
    }
    return $rows
}
proc has_row {fig} { expr {[llength [lsearch -all -glob [unmet_rows] "$fig*"]] > 0} }
proc bench_copy {name flip} {
    # the committed report with the verdict of FLIP's row turned over
    set lines [lmap line [split [utfa_read [file join $::utfa::root reports bench.md]] \n] {
        set c [split $line |]
        if {[string trim [lindex $c 1]] eq $flip} {
            set v [string trim [lindex $c 7]]
            lset c 7 " [expr {$v eq "met" ? "NOT met" : "met"}] "
            set line [join $c |]
        }
        set line
    }]
    utfa_write [file join [scratch bench-$name] bench.md] [join $lines \n]
}

test unmet_holds_the_committed_bench_report {
    must_pass tclsh $unmetjob
}
foreach fig [list "$c0 tt Liberty CPU" "CI time"] {
    test unmet_fails_on_a_turned_verdict/$fig {
        set f [bench_copy [string map {" " _} $fig] $fig]
        set rc [catch {exec tclsh $::unmetjob -bench $f 2>@1} out opts]
        assert {$rc && [lindex [dict get $opts -errorcode] end] == 1} $out
        set want [expr {[has_row $fig] ? "unmet: FAIL $fig is met in $f but UNMET.md lists it" : "unmet: FAIL $fig is not met in $f and UNMET.md has no row for it"}]
        assert {[string first $want $out] >= 0} "no '$want' in: [string range $out end-600 end]"
    }
}
test unmet_fails_on_a_garbled_bench_report {
    set f [utfa_write [file join [scratch bench-garbled] bench.md] "| figure | command |\n|---|---|\n| CI time | x | 8 | 1 | 2 | y | maybe |\n"]
    set rc [catch {exec tclsh $::unmetjob -bench $f 2>@1} out opts]
    assert {$rc && [lindex [dict get $opts -errorcode] end] == 2 && [string match "*utfa: $f:3: not a bench row*" $out]} $out
}
test unmet_fails_without_a_bench_report {
    set f [file join [scratch bench-none] bench.md]
    set rc [catch {exec tclsh $::unmetjob -bench $f 2>@1} out opts]
    assert {$rc && [lindex [dict get $opts -errorcode] end] == 2 && [string match "*utfa: $f: missing file*" $out]} $out
}

done_tests
