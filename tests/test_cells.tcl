# Gates 4 and 5 on every cell of the list: LVS against the hand CDL, the device count, and the
# extracted cell's logic check against the Verilog model; each with damaged copies that must fail,
# at the sites of the cell's cells/CELL/CELL.faults.tcl.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::utfa::root flow devcount.tcl]
set flow [file join $::utfa::root flow]
set cells [utfa_cells]

# A damaged copy of CELL's layout in scratch NAME with the erases and labels of fault KEY.
proc faulty_mag {cell name key} {
    set d [scratch $name/$cell]
    lassign [fault_edits [dict get [cell_faults $cell] $key]] erases labels
    return [list $d [damage_mag $cell [built $cell $cell.mag] $d $erases $labels]]
}

# The cell's CDL with the first transistor line dropped (-1) or repeated under a new name (+1).
proc cdl_off_by {cell delta dir} {
    set lines [split [utfa_read [file join [utfa_cellsrc $cell] $cell.cdl]] \n]
    set i [lsearch -regexp $lines {^\s*[Xx]\S*\s.*fet}]
    assert {$i >= 0} "no transistor line in $cell.cdl"
    set x [lindex $lines $i]
    set lines [expr {$delta < 0 ? [lreplace $lines $i $i] : [linsert $lines $i [regsub {^(\s*\S+)} $x {\1_EXTRA}]]}]
    return [utfa_write [file join $dir $cell.cdl] [join $lines \n]]
}

foreach cell $cells {
    test faults_file/$cell { cell_faults $cell }

    test lvs_matches/$cell {
        set rpt [utfa_read [built $cell lvs.rpt]]
        assert {[string match "LVS $cell: match*" $rpt]} $rpt
    }

    test lvs_fails_without_the_only_contact_of_a_node/$cell {
        lassign [faulty_mag $cell no_contact only_contact] d mag
        set out [must_fail tclsh [file join $flow lvs.tcl] $cell -mag $mag -out $d]
        assert {[string match "*FAIL*" $out]}
    }

    test lvs_fails_with_the_inner_node_cut/$cell {
        lassign [faulty_mag $cell inner_cut node_cut] d mag
        must_fail tclsh [file join $flow lvs.tcl] $cell -mag $mag -out $d
    }

    test lvs_rejects_two_labels_of_one_signal/$cell {
        # An output's li1 cut in two and both pieces labelled: netgen alone would call it a match.
        lassign [faulty_mag $cell two_labels output_split] d mag
        set out [must_fail tclsh [file join $flow lvs.tcl] $cell -mag $mag -out $d]
        assert {[string match "*labelled more than once*" $out]} $out
    }

    # Device count (make's devcount.ok gate): the cell passes; one device short or over fails.
    test devcount_passes/$cell {
        assert {[file exists [built $cell devcount.ok]]}
        must_pass tclsh [file join $flow devcount.tcl] $cell
    }
    foreach {name delta} {one_short -1 one_over 1} {
        test devcount_schematic_${name}_fails/$cell {
            set cdl [cdl_off_by $cell $delta [scratch devcount_$name/$cell]]
            set out [must_fail tclsh [file join $flow devcount.tcl] $cell -cdl $cdl]
            assert {[regexp {schematic: FAIL} $out] && [regexp {layout: ok} $out]} $out
        }
    }

    test logic_matches_model_at_ci_corners/$cell {
        # 2^n states, n*2^n single-input transitions: the walk is n*2^n steps plus the start
        set n [llength [dict get [utfa_func $cell] inputs]]
        foreach c [spec ci_corners] {
            set rpt [utfa_read [built $cell sim.$c.rpt]]
            assert {[string match "logic check $cell at $c: pass*" $rpt]} $rpt
            set rows [regexp -all -line {^\s*\d+\s+[01]+\s} $rpt]
            assert {$rows == $n * (1 << $n) + 1} "walk length in $c: $rows rows for $n inputs"
        }
    }

    test logic_fails_with_the_inner_node_cut/$cell {
        lassign [faulty_mag $cell sim_inner_cut node_cut] d mag
        exec tclsh [file join $flow extract.tcl] $cell -mag $mag -out $d
        set out [must_fail tclsh [file join $flow simulate.tcl] $cell -spice $d/$cell.pex.spice -corner tt -out $d]
        assert {[string match "*FAIL*" $out]}
    }
}

# Properties of the jobs, not of a cell: run on the first cell of the list.
set cell [lindex $cells 0]

test broken_script_names_file_and_line_and_keeps_the_views {
    set d [scratch broken_script]
    set lines [split [utfa_read [file join [utfa_cellsrc $cell] $cell.tcl]] \n]
    set n [lsearch -glob $lines {utfa::rails*}]
    assert {$n >= 0} "no utfa::rails line in $cell.tcl to break"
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
    foreach job {paint extract lvs simulate lef pinaccess devcount} {
        set rc [catch {exec tclsh [file join $flow $job.tcl] $cell -bogus 1 2>@1} out opts]
        assert {$rc && [lindex [dict get $opts -errorcode] end] == 2} "$job: [string range $out 0 200]"
        assert {[string match "*unknown option -bogus*" $out]} "$job: $out"
    }
}

test transition_walk_covers_every_edge {
    source [file join $flow simulate.tcl]
    foreach n {1 2 3} {
        set w [transition_walk $n]
        assert {[llength $w] == $n * (1 << $n) + 1} "n=$n: walk of [llength $w] states"
        set seen [dict create]
        foreach a [lrange $w 0 end-1] b [lrange $w 1 end] {
            set x [expr {$a ^ $b}]
            assert {$x && !($x & ($x - 1))} "step $a->$b is not a single-input change"
            dict set seen $a,$b 1
        }
        assert {[dict size $seen] == $n * (1 << $n)} "n=$n: [dict size $seen] transitions"
    }
}

# The device-count rule at its limits, for every rule of the spec and an exact (function-file)
# count: core + 2 x min and core + 2 x max inverters pass; one device or one inverter past either
# end fails, and so does an odd count between them.
test devcount_rule_limits {
    foreach named [dict keys [spec device_counts]] {
        assert {[devcount_rule $named] eq [spec device_counts $named]} "$named does not take the spec's rule"
    }
    foreach rule [list {core 14 inverters {0 0}} {*}[dict values [spec device_counts]]] {
        set core [dict get $rule core]; lassign [dict get $rule inverters] lo hi
        set a [expr {$core + 2 * $lo}]; set b [expr {$core + 2 * $hi}]
        foreach n [list $a $b] { assert {[devcount_verdict $n $rule] eq ""} "$rule: $n devices rejected" }
        set fail [list [expr {$a - 1}] [expr {$a - 2}] [expr {$b + 1}] [expr {$b + 2}]]
        if {$b > $a} { lappend fail [expr {$a + 1}] }
        foreach n $fail { assert {[devcount_verdict $n $rule] ne ""} "$rule: $n devices accepted" }
    }
}

test devcount_bad_input_names_the_file {
    set d [scratch devcount_bad]
    set f [utfa_write [file join $d hier.cdl] ".SUBCKT $cell A\nXI1 A inv\n.ENDS\n"]
    set rc [catch {exec tclsh [file join $flow devcount.tcl] $cell -cdl $f 2>@1} out opts]
    assert {$rc && [lindex [dict get $opts -errorcode] end] == 2 && [string match "*$f:2:*" $out]} $out
    set rc [catch {exec tclsh [file join $flow devcount.tcl] $cell -spice [file join $d none.spice] 2>@1} out opts]
    assert {$rc && [lindex [dict get $opts -errorcode] end] == 2 && [string match "*none.spice*" $out]} $out
}

done_tests
