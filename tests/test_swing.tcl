# The swing report (reports/swing.md, flow/swingreport.tcl from the logic check's swing data) is
# the regenerated one, and its figures agree with the independent bench (verify/swing.tcl) for
# every cell at the CI corners; damaged report copies (a level halved, the best level given for
# the worst, two states' rows swapped, a worst settle time doubled) must fail, each for its reason;
# the worst level is the worse of unequal levels in either order.
# shard: cell (tests/run.tcl runs this file once per cell of the list, side by side)
source [file join [file dirname [info script]] lib.tcl]

set swing [file join $::utfa::root verify swing.tcl]
set report [file join $::utfa::root reports swing.md]

if {[test_once]} {
test swing-report-is-the-regenerated-one {
    assert {[utfa_read $report] eq [utfa_read [file join $::utfa::build swing.md]]} "reports/swing.md is stale: run make swing-update"
    foreach cell [utfa_cells] {
        foreach c [dict keys [spec corners]] {
            assert {[string first "$cell at $c, DC / by the settle time (V):" [utfa_read $report]] >= 0} "no table of $cell at $c"
        }
    }
}
}

# The lines of the table of CELL at CORNER in TEXT: {first-row-index rows}.
proc table_rows {text cell corner} {
    set lines [split $text \n]
    set h [lsearch -exact $lines "$cell at $corner, DC / by the settle time (V):"]
    set rows {}
    for {set i [expr {$h + 4}]} {[string match |* [lindex $lines $i]]} {incr i} { lappend rows [lindex $lines $i] }
    list [expr {$h + 4}] $rows
}

# The failures the bench lists in its verdict line "swing CELL CORNER: FAIL (a, b, ...)" of OUT
# (an error if that line is missing).
proc bench_fails {out cell corner} {
    if {![regexp -line "^swing $cell $corner: FAIL \\((.*)\\)\$" $out -> list]} { error "no FAIL verdict line:\n$out" }
    split [string map {", " \x1f} $list] \x1f
}

# A copy of the report with row I of the lines replaced by LINE(S).
proc report_copy {name lines} {
    utfa_write [file join [scratch $name] swing.md] [join $lines \n]
}

set text [utfa_read $report]
set lines [split $text \n]
# A figure whose level by the settle time is 10 % of VDD or more off its DC level, the first of
# the report over every cell and CI corner: {cell corner line dc worst}.
set degraded ""
foreach cell [utfa_cells] {
    foreach corner [spec ci_corners] {
        lassign [table_rows $text $cell $corner] at rows
        set vdd [spec corners $corner vdd]
        set k 0
        foreach r $rows {
            foreach {- d w} [regexp -all -inline {([\d.]+) / ([\d.]+)} $r] {
                if {$degraded eq "" && abs($d - $w) >= 0.1 * $vdd} { set degraded [list $cell $corner [expr {$at + $k}] $d $w] }
            }
            incr k
        }
    }
}

foreach cell [test_cells] {
    foreach corner [spec ci_corners] {
        set out [file join $::utfa::build tests test_swing bench $cell $corner]
        test swing-agrees-with-the-bench/$cell/$corner {
            must_pass tclsh $swing $cell -corner $corner -out $out
        }
        lassign [table_rows $text $cell $corner] at rows
        set vdd [spec corners $corner vdd]
        # the first high DC figure halved
        test swing-level-halved-fails/$cell/$corner {
            set k 0; set done 0
            foreach r $rows {
                if {[regexp {^(.*?\| )([\d.]+)( / .*)$} $r -> a v b] && $v > $vdd / 2} {
                    set f [report_copy halved-$cell-$corner [lreplace $lines [expr {$at + $k}] [expr {$at + $k}] "$a[format %.3f [expr {$v / 2}]]$b"]]
                    set o [must_fail tclsh $swing $cell -corner $corner -out $out -nosim -report $f]
                    assert {[string match "*DC report*FAIL*" $o]} $o
                    set items [bench_fails $o $cell $corner]
                    assert {[llength $items] == 1 && [string match "state * DC" [lindex $items 0]]} "want one DC failure: $items"
                    set done 1; break
                }
                incr k
            }
            assert {$done} "no high level in the table of $cell at $corner"
        }
        # the worst output settle time and the worst supply settle time, each doubled
        foreach {what col} {output 3 supply 4} {
            test swing-$what-settle-doubled-fails/$cell/$corner {
                set sec [lsearch -exact $lines "## $cell"]
                set i [lsearch -start $sec -regexp $lines "^\\| $corner \\| "]
                set f [split [lindex $lines $i] |]
                lset f [expr {$col + 1}] " [format %.3f [expr {2 * [string trim [lindex $f [expr {$col + 1}]]]}]] "
                set o [must_fail tclsh $swing $cell -corner $corner -out $out -nosim -report [report_copy settle-$what-$cell-$corner [lreplace $lines $i $i [join $f |]]]]
                assert {[string match "*worst $what settle*FAIL*" $o]} $o
                assert {[bench_fails $o $cell $corner] eq [list "worst $what settle"]} $o
            }
        }
        # two states' rows swapped (their figures under each other's inputs): the bench fails on the
        # DC figures of those two states (the first and last, whose outputs differ) and on no other
        test swing-states-swapped-fails/$cell/$corner {
            set r0 [lindex $rows 0]; set r1 [lindex $rows end]
            set cut {^(\|[^|]*\|)(.*)$}
            regexp $cut $r0 -> i0 f0; regexp $cut $r1 -> i1 f1
            set l [lreplace $lines $at $at "$i0$f1"]
            set l [lreplace $l [expr {$at + [llength $rows] - 1}] [expr {$at + [llength $rows] - 1}] "$i1$f0"]
            set o [must_fail tclsh $swing $cell -corner $corner -out $out -nosim -report [report_copy swapped-$cell-$corner $l]]
            set last [expr {[llength $rows] - 1}]
            set items [bench_fails $o $cell $corner]
            foreach s [list 0 $last] {
                assert {[llength [lsearch -all -regexp $items "^state $s \\S+ DC\$"]]} "no DC failure of state $s: $items"
            }
            foreach x $items {
                assert {[regexp "^state (0|$last) \\S+ " $x]} "a failure off the two swapped states: $x"
            }
        }
    }
}

# The best level (DC) given for the worst one by the settle time, on a degraded node (in the run
# that covers its cell; with none, in the run of the tests run once, where it fails).
if {($degraded ne "" && [lindex $degraded 0] in [test_cells]) || ($degraded eq "" && [test_once])} {
test swing-best-for-worst-fails {
    assert {$degraded ne ""} "no cell of the list has a level by the settle time 10 % of VDD off its DC level"
    lassign $degraded cell corner i d w
    set line [string map [list "$d / $w" "$d / $d"] [lindex $lines $i]]
    set out [file join $::utfa::build tests test_swing bench $cell $corner]
    set o [must_fail tclsh $swing $cell -corner $corner -out $out -nosim -report [report_copy best-$cell [lreplace $lines $i $i $line]]]
    assert {[string match "*by settle report*FAIL*" $o]} $o
    set items [bench_fails $o $cell $corner]
    assert {[llength $items] && [llength [lsearch -all -not -glob $items "state * by the settle time"]] == 0} "want failures by the settle time only: $items"
}

}

if {[test_once]} {
# The worst level by the settle time over transitions into a state: the lower of two where the node
# is high, the higher where it is low, whichever comes first (the logic check's worse_level, which
# writes the swing data, and the report's swing_of, which takes the worst over the states).
test swing-worst-level-is-the-worse-in-either-order {
    set vdd 1.8
    foreach {dc a b want} {1.8 1.62 1.75 1.62  0.0 0.03 0.21 0.21} {
        foreach {x y} [list $a $b $b $a] {
            set got [worse_level $dc $x $y $vdd]
            assert {$got == $want} "worse_level dc $dc of $x and $y: $got, want $want"
        }
    }
    source [file join $::utfa::root flow swingreport.tcl]
    # column 0 high in both states, column 1 low; state 1 holds the worse figures, then state 0 does
    foreach {s0 s1 want} {
        {dc {1.80 0.00} worst {1.78 0.02}}  {dc {1.79 0.01} worst {1.60 0.25}}  {1.60 0.25}
        {dc {1.79 0.01} worst {1.60 0.25}}  {dc {1.80 0.00} worst {1.78 0.02}}  {1.60 0.25}
    } {
        set w [dict create vdd $vdd states [dict create 0 $s0 1 $s1]]
        set got [list [lindex [swing_of $w 0] 0] [lindex [swing_of $w 1] 1]]
        assert {[lindex $got 0] == [lindex $want 0] && [lindex $got 1] == [lindex $want 1]} "swing_of with states $s0 then $s1: lowest high / highest low $got, want $want"
    }
}

test swing-missing-table-is-bad-input {
    set f [utfa_write [file join [scratch empty] swing.md] "# Swing\n"]
    set cell [lindex [utfa_cells] 0]
    set rc [catch {exec tclsh $swing $cell -report $f -nosim 2>@1} o opts]
    assert {$rc && [lindex [dict get $opts -errorcode] end] == 2 && [string match "*$f*" $o]} $o
}
}

done_tests
