# The spec in the project is the customer's figures, copied by command.
source [file join [file dirname [info script]] lib.tcl]

test spec_is_the_shared_copy {
    set shared [file join $::utfa::root .. shared spec utfa_spec.tcl]
    assert {[file exists $shared]} "no ../shared/spec/utfa_spec.tcl beside the project"
    assert {[utfa_read $shared] eq [utfa_read [file join $::utfa::root spec utfa_spec.tcl]]} \
        "spec/utfa_spec.tcl differs from ../shared/spec/utfa_spec.tcl: run make spec"
}

test spec_template_numbers {
    assert {[spec template cell_height] == 2 * [spec template row_height]}
    assert {[spec template site_name] eq "utfa_dh"}
}

done_tests
