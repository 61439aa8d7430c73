# UNMET.md lists exactly the cell targets not met (flow/unmet.tcl), and the gate fails on damaged
# copies: a missed target's row removed, a row added for a met target, and a ratio just past its
# limit (at the limit it is met).
source [file join [file dirname [info script]] lib.tcl]
source [file join $::utfa::root flow unmet.tcl]

set job [file join $::utfa::root flow unmet.tcl]
set unmet [file join $::utfa::root UNMET.md]
set report [file join $::utfa::root reports compare.md]
set judged {}
foreach c [utfa_cells] {
    if {[dict exists [utfa_func $c] targets]} {
        foreach t [cell_targets $c [ratio_tables $report]] { lappend judged $c {*}$t }
    }
}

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
        } else {
            lappend lines "| $c $key | planted | $reached | - |"
        }
        set f [utfa_write [file join [scratch row] UNMET.md] [join $lines \n]]
        must_fail tclsh $job -unmet $f
    }
}

# The limit itself: the first ratio target set to its limit passes without a row, 0.001 above fails.
test ratio_at_and_past_the_limit {
    set d [scratch limit]
    foreach {c key reached met} $judged {
        if {[string match "worst delay*" $key] || $key eq "total energy"} break
    }
    set kind [expr {$key eq "total energy" ? "energy" : "delay"}]
    lassign [dict get [utfa_func $c] targets $kind] kit lim
    set text [utfa_read $report]
    set at [string first "| ratio $c / $kit |" $text]
    assert {$at >= 0} "no ratio table $c / $kit"
    utfa_write $d/UNMET.md [join [lsearch -all -inline -not -glob [split [utfa_read $unmet] \n] "| $c $key*"] \n]
    foreach {v verdict} [list $lim must_pass [expr {$lim + 0.001}] must_fail] {
        set i [string first "| $key |" $text $at]
        set e [string first \n $text $i]
        set n [llength [lrange [split [string range $text $i $e-1] |] 3 end-1]]
        set row "| $key | - | [join [lrepeat $n [format %.3f $v]] { | }] |"
        utfa_write $d/compare_$v.md [string replace $text $i $e-1 $row]
        $verdict tclsh $::job -unmet $d/UNMET.md -compare $d/compare_$v.md
    }
}

test unknown_option_is_bad_input {
    set rc [catch {exec tclsh $job -bogus 1 2>@1} out opts]
    assert {$rc && [lindex [dict get $opts -errorcode] end] == 2} $out
}

done_tests
