# An unknown or empty kit stops every flow with "nokit"; no step writes under $PDK_ROOT. The
# made-up kit is an empty folder named nokit.
source [file join [file dirname [info script]] lib.tcl]
set flow [file join $::utfa::root flow]

proc with_kit {root args} {
    set old $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $root
    set rc [catch {exec -ignorestderr {*}$args 2>@1} out]
    set ::env(PDK_ROOT) $old
    return [list $rc $out]
}

# An empty folder NAME/nokit in this file's scratch space, for PDK_ROOT.
proc nokit {name} {
    set d [file join [scratch $name] nokit]
    file mkdir $d
    return $d
}

test nokit_for_an_empty_kit_folder {
    set empty [nokit kit_flows]
    foreach job {paint extract lvs simulate} {
        lassign [with_kit $empty tclsh [file join $flow $job.tcl] [lindex [utfa_cells] 0] -out [scratch out_$job]] rc out
        assert {$rc != 0} "$job passed with an empty kit"
        # the error line, not the folder's name in it, must say it
        assert {[string match "*utfa: nokit: *" $out]} "$job did not say nokit: $out"
    }
}

test nokit_for_make_with_an_empty_kit {
    set empty [nokit kit_make]
    lassign [with_kit $empty make -C $::utfa::root -s kitcheck] rc out
    assert {$rc != 0 && [string match "*utfa: nokit: *" $out]} $out
}

test nothing_written_under_the_kit {
    set stamp [file join $::utfa::build run.start]
    assert {[file exists $stamp]} "no run stamp $stamp (make writes it)"
    set kit $::env(PDK_ROOT)
    set newer [exec find $kit -newer $stamp -print -quit]
    assert {$newer eq ""} "written under the kit during this run: $newer"
}

done_tests
