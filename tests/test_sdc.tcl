# Gate 12: the SDC, derates, limits and corner-RC pairs the block flow used equal the spec.
# Reads the SDC the flow used and the record flow/sta.tcl wrote (build/block/N_U/sta.rec);
# every value, changed one at a time in a copy, must fail the check with its FAIL line and the
# one reason that names that value.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::utfa::root flow blocklib.tcl]

set sdccheck [file join $::utfa::root flow sdc.tcl]
set sdc [blk_sdc]
set utils [spec block utilisations]

test flow_used_the_checked_sdc {
    foreach n {utfa kit} {
        foreach u $utils {
            set r [utfa_read [file join [blk_dir $n $u] sta.rec]]
            assert {[file normalize [dict get $r sdc]] eq [file normalize $sdc]} "$n $u STA used [dict get $r sdc]"
            set c [utfa_read [file join [blk_dir $n $u] route.cfg]]
            assert {[file normalize [dict get $c sdc]] eq [file normalize $sdc]} "$n $u route used [dict get $c sdc]"
            must_pass tclsh $sdccheck check -sdc $sdc -record [file join [blk_dir $n $u] sta.rec]
        }
    }
}

test sdc_written_now_equals_the_used_one {
    set d [scratch fresh]
    must_pass tclsh $sdccheck write -out $d/fresh.sdc
    assert {[utfa_read $d/fresh.sdc] eq [utfa_read $sdc]} "$sdc is stale"
}

# Run the check on SDC (and RECORD, if given); it must fail with its own FAIL line. Returns the
# reasons it lists, one a line.
proc sdc_reasons {sdc {record ""}} {
    set out [must_fail tclsh $::sdccheck check -sdc $sdc {*}[expr {$record ne "" ? [list -record $record] : ""}]]
    set lines [split [string trim [regsub {\nchild process exited abnormally$} $out ""]] \n]
    assert {[lindex $lines 0] eq "sdc check: FAIL" && [llength $lines] > 1} "no FAIL line and reason: $out"
    return [lrange $lines 1 end]
}

# Reasons R are exactly one, LABEL: SDC has 'HAVE', spec has 'WANT', that differs from the spec's
# value only by the change from OLD to NEW (the value changed is the one named).
proc one_value_reason {r old new} {
    assert {[llength $r] == 1 && [regexp {^([^:]+): SDC has '(.*)', spec has '(.*)'$} [lindex $r 0] -> label have want]} \
        "want one reason naming the value: [join $r {; }]"
    assert {[string first $new $have] >= 0 && [string map [list $new $old] $have] eq $want} \
        "the reason does not name $old changed to $new: [lindex $r 0]"
    return $label
}

# A different value of the same kind: numbers scaled, names suffixed.
proc other {v} {
    if {[string is integer -strict $v]} { return [expr {$v + 1}] }
    if {[string is double -strict $v]} { return [expr {$v * 1.1}] }
    return ${v}_x
}

test every_sdc_value_changed_fails {
    set d [scratch values]
    set text [utfa_read $sdc]
    set lines [split $text \n]
    set n 0
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {[string match "#*" $line] || [string trim $line] eq ""} continue
        # each word that carries a spec value: numbers, the clock port, the driving cell
        set words [regexp -all -inline -indices {[^\s\[\]]+} $line]
        foreach w $words {
            set tok [string range $line {*}$w]
            if {!([string is double -strict $tok] || $tok in [list [spec block sdc clock_port] \
                    [spec block sdc driving_cell]])} continue
            set bad [lreplace $lines $i $i [string replace $line {*}$w [other $tok]]]
            utfa_write $d/v$n.sdc [join $bad \n]
            set r [sdc_reasons $d/v$n.sdc]
            if {[string match "set data_in *" $line]} {
                # the clock left among the data inputs: every command given them says so
                set clk [spec block sdc clock_port]
                set users [llength [lsearch -all -glob $lines {*$data_in*}]]
                assert {[llength $r] == $users && [llength [lsearch -all -exact $r ""]] == 0} "want $users reasons: [join $r {; }]"
                foreach x $r {
                    assert {[string match "* ports: SDC has '<in> {<get_ports $clk>}', spec has '<in>'" $x]} "line [expr {$i + 1}] $tok: $x"
                }
            } else {
                one_value_reason $r $tok [other $tok]
            }
            incr n
        }
    }
    # clock period, uncertainty, in/out delay, 2 transitions, load, 2 derates, 3 limits, names
    assert {$n >= 12} "only $n values tried"
}

test every_sdc_command_dropped_fails {
    set d [scratch drop]
    set lines [split [utfa_read $sdc] \n]
    set n 0
    for {set i 0} {$i < [llength $lines]} {incr i} {
        if {![regexp {^(create_clock|set_\w+ )} [lindex $lines $i]]} continue
        utfa_write $d/d$n.sdc [join [lreplace $lines $i $i] \n]
        set r [sdc_reasons $d/d$n.sdc]
        set cmd [lindex [lindex $lines $i] 0]
        if {$cmd eq "set_timing_derate"} {
            # the two derates are one command each: the dropped one reads as none
            set k [string trimleft [lindex [lindex $lines $i] 1] -]
            assert {$r eq [list "derate $k: SDC has 'none', spec has '[spec block derates $k]'"]} "line [expr {$i + 1}] dropped: [join $r {; }]"
        } else {
            # the command named missing, then each of its values read as empty
            assert {[lindex $r 0] eq "no $cmd"} "line [expr {$i + 1}] dropped: [join $r {; }]"
            foreach x [lrange $r 1 end] {
                assert {[regexp {^[^:]+: SDC has '', spec has '.+'$} $x]} "line [expr {$i + 1}] dropped: $x"
            }
        }
        incr n
    }
    assert {$n >= 11} "only $n commands tried"
}

test every_record_value_changed_fails {
    set d [scratch record]
    set recf [file join [blk_dir utfa [lindex $utils 0]] sta.rec]
    set r0 [utfa_read $recf]
    set n 0
    foreach c [spec block signoff_corners] {
        foreach k {rc rcx_rules kit_liberty utfa_liberty} {
            set v [dict get $r0 corners $c $k]
            set bad $r0
            set new [expr {$k eq "rc" ? [other $v] : "[file rootname $v]_x[file extension $v]"}]
            dict set bad corners $c $k $new
            utfa_write $d/r$n.rec $bad
            set label [one_value_reason [sdc_reasons $::sdc $d/r$n.rec] [file tail $v] [file tail $new]]
            assert {$label eq "$c [dict get {rc RC rcx_rules {RC rules file} kit_liberty {kit Liberty} utfa_liberty {Utfa Liberty}} $k]"} "$c $k: reason $label"
            incr n
        }
    }
    # the corner-RC pairs swapped between corners
    set bad $r0
    lassign [spec block signoff_corners] c1 c2
    dict set bad corners $c1 rc [dict get $r0 corners $c2 rc]
    dict set bad corners $c2 rc [dict get $r0 corners $c1 rc]
    utfa_write $d/swap.rec $bad
    set r [sdc_reasons $::sdc $d/swap.rec]
    set want [lmap {c o} [list $c1 $c2 $c2 $c1] {
        string cat "$c RC: SDC has '[dict get $r0 corners $o rc]', spec has '[spec block corner_rc $c]'"
    }]
    assert {$r eq $want} "corner RCs swapped: [join $r {; }]"
    # a corner missing
    set bad $r0; dict unset bad corners $c2
    utfa_write $d/miss.rec $bad
    set r [sdc_reasons $::sdc $d/miss.rec]
    assert {$r eq [list "record has no corner $c2"]} "a corner missing: [join $r {; }]"
}

done_tests
