# How the project runs. The test runner (tests/run.tcl) deals a file with a line `# shard: N` over
# N processes: every test of it runs exactly once, its setup tests in every part but reported once,
# and the counts add up (tests/cases/shard_sample.tcl, seven tests over three parts). make keeps no
# target of a recipe that failed (the Makefile's .DELETE_ON_ERROR): in a project copy whose CDL of
# the first cell is damaged, the LVS recipe fails, its report and netlists are gone, and a second
# make fails again instead of passing on them.
source [file join [file dirname [info script]] lib.tcl]

set runner [file join $::utfa::root tests run.tcl]
set sample [file join $::utfa::root tests cases shard_sample.tcl]

test shard_runs_every_test_once {
    set out [exec tclsh $runner $sample 2>@1]
    foreach k {1 2 3 4 5 6 7} {
        set n [llength [regexp -all -inline -line "^PASS shard_sample/sample_$k\$" $out]]
        assert {$n == 1} "sample_$k passed $n times:\n$out"
        assert {[llength [regexp -all -inline -line "^ran sample_$k in \\d/3\$" $out]] == 1} "sample_$k did not run in one of the three parts:\n$out"
    }
    assert {[llength [regexp -all -inline -line {^PASS shard_sample/sample_setup$} $out]] == 1} "the setup test is not reported once:\n$out"
    assert {[llength [regexp -all -inline -line {^# shard_sample.tcl \(\d/3\): \d+ s$} $out]] == 3} "not three parts:\n$out"
    assert {[string match "*\n8 passed, 0 failed" $out]} $out
}

test unsharded_file_runs_whole {
    # the same tests without the runner: one process, all of them
    set out [exec tclsh $sample 2>@1]
    assert {[llength [regexp -all -inline -line {^PASS } $out]] == 8} $out
}

# A project copy in scratch NAME for make, all of it links to the project's files but build and
# .git (left out) and the first cell's CDL (for the caller to write): flow/ and cells/ are real
# folders, as a flow script finds the project from its own folder and must write the copy's build/.
proc make_copy {name} {
    set c0 [lindex [utfa_cells] 0]
    project_copy $name [list flow [file join cells $c0 $c0.cdl]]
}
# make TARGET in folder D, on its own (not one of a calling make's jobs): {exit-status output}
proc make_in {d target} {
    set rc [catch {exec -ignorestderr env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C $d --no-print-directory $target < /dev/null 2>@1} out]
    list $rc $out
}

test make_deletes_the_target_of_a_failed_recipe {
    set c0 [lindex [utfa_cells] 0]
    set d [make_copy make-delete]
    set cdl [file join $::utfa::root cells $c0 $c0.cdl]
    set text [utfa_read $cdl]
    # one device width changed far past netgen's 1 % tolerance: LVS writes lvs.rpt, FAIL, exit 1
    assert {[regexp -indices {\sw=([0-9.]+)} $text -> at]} "no w= in $cdl"
    set w [string range $text {*}$at]
    utfa_write [file join $d cells $c0 $c0.cdl] [string replace $text {*}$at [format %.2f [expr {$w * 2}]]]
    set dir [file join $d build cells $c0]
    set rpt [file join $dir lvs.rpt]
    set outs [list $rpt [file join $dir $c0.pex.spice] [file join $dir $c0.lvs.spice]]
    foreach run {first second} {
        lassign [make_in $d build/cells/$c0/lvs.rpt] rc out
        assert {$rc} "the $run make passed with a damaged CDL: [string range $out end-600 end]"
        assert {[string first "LVS $c0: FAIL" $out] >= 0 && [regexp {property error: .*: w circuit1: } $out]} \
            "the $run make did not fail in LVS on the width: [string range $out end-600 end]"
        assert {[string first "Deleting file 'build/cells/$c0/lvs.rpt'" $out] >= 0} "make did not delete lvs.rpt ($run make): [string range $out end-600 end]"
        foreach f $outs { assert {![file exists $f]} "$f survived the failed recipe ($run make)" }
    }
    # the same copy with the CDL as it is: the recipe passes and its targets stay
    utfa_write [file join $d cells $c0 $c0.cdl] $text
    lassign [make_in $d build/cells/$c0/lvs.rpt] rc out
    assert {!$rc} "make with the CDL as it is failed: [string range $out end-600 end]"
    foreach f $outs { assert {[file exists $f]} "no $f after a passing recipe" }
    assert {[string match "LVS $c0: match*" [utfa_read $rpt]]} [utfa_read $rpt]
}

done_tests
