# A test file the project writes for tests/test_runner.tcl, not a gate: seven tests and a setup
# test in a file the runner deals over three processes (the line below). Each test passes and
# prints the part it ran in, so the runner's output shows every test ran exactly once.
# shard: 3
source [file join [file dirname [info script]] .. lib.tcl]
set ::seen_setup 0
test_setup sample_setup { set ::seen_setup 1 }
foreach k {1 2 3 4 5 6 7} {
    test sample_$k {
        assert {$::seen_setup} "the setup test did not run in this part"
        puts "ran sample_$k in [expr {[info exists ::env(UTFA_SHARD_PART)] ? $::env(UTFA_SHARD_PART) : "one process"}]"
    }
}
done_tests
