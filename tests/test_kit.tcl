# An unknown or empty kit stops every flow with "nokit"; no step writes under $PDK_ROOT.
source [file join [file dirname [info script]] lib.tcl]
set flow [file join $::utfa::root flow]

proc with_kit {root args} {
    set old $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $root
    set rc [catch {exec -ignorestderr {*}$args 2>@1} out]
    set ::env(PDK_ROOT) $old
    return [list $rc $out]
}

test nokit_for_an_empty_kit_folder {
    set empty [scratch empty_kit]
    foreach job {paint extract lvs simulate} {
        lassign [with_kit $empty tclsh [file join $flow $job.tcl] [lindex [utfa_cells] 0] -out [scratch out_$job]] rc out
        assert {$rc != 0} "$job passed with an empty kit"
        assert {[string match "*nokit*" $out]} "$job did not say nokit: $out"
    }
}

test nokit_for_make_with_an_empty_kit {
    set empty [scratch empty_kit_make]
    lassign [with_kit $empty make -C $::utfa::root -s kitcheck] rc out
    assert {$rc != 0 && [string match "*nokit*" $out]} $out
}

test nothing_written_under_the_kit {
    set stamp [file join $::utfa::build run.start]
    assert {[file exists $stamp]} "no run stamp $stamp (make writes it)"
    set kit $::env(PDK_ROOT)
    set newer [exec find $kit -newer $stamp -print -quit]
    assert {$newer eq ""} "written under the kit during this run: $newer"
}

done_tests
