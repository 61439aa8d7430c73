# The test runner (tests/run.tcl) deals a file with a line `# shard: N` over N processes: every
# test of it runs exactly once, its setup tests in every part but reported once, and the counts
# add up (tests/cases/shard_sample.tcl, seven tests over three parts).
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

done_tests
