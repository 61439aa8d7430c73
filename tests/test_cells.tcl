# Gates 4 and 5 on utfa_ha_1: LVS against the hand CDL, and the extracted cell's logic check
# against the Verilog model; each with damaged copies that must fail.
source [file join [file dirname [info script]] lib.tcl]
set cell utfa_ha_1
set flow [file join $::utfa::root flow]

# Places in utfa_ha_1 (um), from its painting script: the SUMB node's only n contact, the
# SUMB strap between its n drain and p drain (the XOR's inner node), and the SUM output li1
# between its p and n contacts.
set sumb_contact {ndiffc 0.79 4.595 0.96 4.765}
set sumb_strap   {locali 1.0 3.435 1.2 3.605}
set sum_li       {locali 2.31 4.0 2.48 4.5}

test lvs_matches {
    set rpt [utfa_read [built $cell lvs.rpt]]
    assert {[string match "LVS $cell: match*" $rpt]} $rpt
}

test lvs_device_count_is_the_schematics {
    set n [regexp -all -line {^X} [utfa_read [file join [utfa_cellsrc $cell] $cell.cdl]]]
    set cell_func {}; source [file join [utfa_cellsrc $cell] $cell.func.tcl]
    assert {$n == [dict get $cell_func $cell devices]} "CDL has $n devices"
    set m [regexp -all -line {^X} [utfa_read [built $cell $cell.lvs.spice]]]
    assert {$m == $n} "layout has $m devices, schematic $n"
}

test lvs_fails_without_the_only_contact_of_a_node {
    set d [scratch no_contact]
    set mag [damage_mag $cell [built $cell $cell.mag] $d [list $sumb_contact]]
    set out [must_fail tclsh [file join $flow lvs.tcl] $cell -mag $mag -out $d]
    assert {[string match "*FAIL*" $out]}
}

test lvs_fails_with_the_inner_node_cut {
    set d [scratch inner_cut]
    set mag [damage_mag $cell [built $cell $cell.mag] $d [list $sumb_strap]]
    must_fail tclsh [file join $flow lvs.tcl] $cell -mag $mag -out $d
}

test lvs_rejects_two_labels_of_one_signal {
    # SUM's li1 cut in two and both pieces labelled SUM: netgen alone would call it a match.
    set d [scratch two_labels]
    set mag [damage_mag $cell [built $cell $cell.mag] $d [list $sum_li] \
        [list {SUM locali 2.31 3.1 2.48 3.27}]]
    set out [must_fail tclsh [file join $flow lvs.tcl] $cell -mag $mag -out $d]
    assert {[string match "*labelled more than once*" $out]} $out
}

test logic_matches_model_at_ci_corners {
    foreach c [spec ci_corners] {
        set rpt [utfa_read [built $cell sim.$c.rpt]]
        assert {[string match "logic check $cell at $c: pass*" $rpt]} $rpt
        # 2^n states, n*2^n transitions: 8 steps plus the start for two inputs
        assert {[regexp -all -line {^\s*\d+\s+[01]+\s} $rpt] == 9} "walk length in $c"
    }
}

test logic_fails_with_the_inner_node_cut {
    set d [scratch sim_inner_cut]
    set mag [damage_mag $cell [built $cell $cell.mag] $d [list $sumb_strap]]
    exec tclsh [file join $flow extract.tcl] $cell -mag $mag -out $d
    set out [must_fail tclsh [file join $flow simulate.tcl] $cell -spice $d/$cell.pex.spice -corner tt -out $d]
    assert {[string match "*FAIL*" $out]}
}

test broken_script_names_file_and_line_and_keeps_the_views {
    set d [scratch broken_script]
    set lines [split [utfa_read [file join [utfa_cellsrc $cell] $cell.tcl]] \n]
    set n [lsearch -glob $lines {utfa::rails*}]
    set bad [file join $d bad.tcl]
    utfa_write $bad [join [lreplace $lines $n $n {utfa::rails [}] \n]
    foreach ext {gds mag} { file copy [built $cell $cell.$ext] [file join $d $cell.$ext] }
    set out [must_fail tclsh [file join $flow paint.tcl] $cell -src $bad -out $d]
    assert {[string match "*$bad:[expr {$n + 1}]: *" $out]} "no file:line in: $out"
    foreach ext {gds mag} {
        assert {[utfa_read [file join $d $cell.$ext]] eq [utfa_read [built $cell $cell.$ext]]} "$ext lost"
    }
}

test unknown_option_is_bad_input {
    foreach job {paint extract lvs simulate lef pinaccess} {
        set rc [catch {exec tclsh [file join $flow $job.tcl] $cell -bogus 1 2>@1} out opts]
        assert {$rc && [lindex [dict get $opts -errorcode] end] == 2} "$job: [string range $out 0 200]"
        assert {[string match "*unknown option -bogus*" $out]} "$job: $out"
    }
}

test transition_walk_covers_every_edge {
    source [file join $flow simulate.tcl]
    foreach n {1 2 3} {
        set w [transition_walk $n]
        set seen [dict create]
        foreach a [lrange $w 0 end-1] b [lrange $w 1 end] {
            set x [expr {$a ^ $b}]
            assert {$x && !($x & ($x - 1))} "step $a->$b is not a single-input change"
            dict set seen $a,$b 1
        }
        assert {[dict size $seen] == $n * (1 << $n)} "n=$n: [dict size $seen] transitions"
    }
}

done_tests
