# Gate 7: the committed Liberty equals the regenerated one (1 % or 0.5 ps), OpenSTA and OpenROAD
# read it cleanly, its header follows the spec, its arcs follow the function; planted faults on
# damaged copies must be caught. Reads build/lib (made by `make`) and lib/ (committed).
source [file join [file dirname [info script]] lib.tcl]
source [file join $::utfa::root flow libparse.tcl]
source [file join $::utfa::root flow characterize.tcl]

set cmp [file join $::utfa::root flow libcompare.tcl]
set corners [spec ci_corners]
proc libname {c} { return utfa__[spec corners $c liberty].lib }
proc committed {c} { file join $::utfa::root lib [libname $c] }
proc regen {c} { file join $::utfa::build lib [libname $c] }
set tt [committed tt]
set cells [utfa_cells]

# Text of LIB with one number of a KIND table changed by OP (a Tcl expr on $v). PICK chooses the
# entry: max (largest), minabs (smallest magnitude). Returns {text old new cell kind k}: the cell
# and table kind it sits in, K its place among the table's values (as the gate counts them).
proc damage {text kinds pick op} {
    set best ""; set bestv ""
    foreach kind $kinds {
        set re [format {\m%s \("[^"]*"\) \{[^\}]*\}} $kind]
        foreach m [regexp -all -indices -inline $re $text] {
            lassign $m a b
            set grp [string range $text $a $b]
            set vs [string first "values" $grp]
            set k -1
            foreach n [regexp -all -indices -inline {[-0-9.eE+]+} [string range $grp $vs end]] {
                lassign $n x y
                set v [string range $grp [expr {$vs + $x}] [expr {$vs + $y}]]
                if {![string is double -strict $v]} continue
                incr k
                set key [expr {$pick eq "max" ? $v : -abs($v)}]
                if {$best eq "" || $key > $best} {
                    set best $key; set bestv $v; set where [list $kind $k]
                    set at [list [expr {$a + $vs + $x}] [expr {$a + $vs + $y}]]
                }
            }
        }
    }
    if {$best eq ""} { error "no $kinds table found" }
    set v $bestv
    set new [format %.6g [expr $op]]
    return [list [string replace $text {*}$at $new] $v $new [cell_at $text [lindex $at 0]] {*}$where]
}

# The cell whose group holds character AT of a Liberty text.
proc cell_at {text at} {
    set c [lindex [regexp -all -inline {\mcell \("([^"]*)"\)} [string range $text 0 $at]] end]
    assert {$c ne ""} "no cell before character $at"
    return $c
}

# Text of LIB with the first leakage_power value multiplied by F: {text old new cell}.
proc damage_leak {text f} {
    assert {[regexp -indices {leakage_power \(\) \{\s*value : ([0-9.eE+-]+);} $text -> vi]} "no leakage_power value"
    set v [string range $text {*}$vi]
    set new [format %.6g [expr {$v * $f}]]
    list [string replace $text {*}$vi $new] $v $new [cell_at $text [lindex $vi 0]]
}

proc plant {name text {corner tt}} {
    set d [scratch $name]
    return [utfa_write [file join $d [libname $corner]] $text]
}

proc re_quote {s} { regsub -all {[][{}()*+?.\\^$|]} $s {\\&} }

# The regen gate on damaged copy F against REF must fail with exactly the differences WANT
# (regexps of the text after "libcompare: FAIL ", in order).
proc gate_fails {f ref want} {
    set out [must_fail tclsh $::cmp $f $ref]
    set got [lmap l [split $out \n] { if {[string match "libcompare: FAIL *" $l]} { string range $l 17 end } else continue }]
    assert {[llength $got] == [llength $want]} "[llength $got] differences, expected [llength $want]: $out"
    foreach g $got w $want { assert {[regexp "^$w\$" $g]} "difference '$g', expected /$w/" }
    assert {[regexp "\\m[llength $want] differences \\(rel [re_quote [spec tolerances liberty_regen_rel]], abs [re_quote [spec tolerances liberty_regen_abs_ns]] ns\\)" $out]} "no summary: $out"
}

# The gate's line for a number: NEW in place of OLD at value K of table KIND of CELL, or of
# the first leakage_power value (KIND leakage).
proc number_line {cell kind k old new} {
    set pct [format %+.2f [expr {100.0 * ($new - $old) / abs($old)}]]
    set why "[re_quote "$new against $old ($pct %), beyond rel [spec tolerances liberty_regen_rel]"]"
    if {$kind eq "leakage"} { return "library\\(\"\[^\"\]*\"\\)/cell\\(\"$cell\"\\)/leakage_power\\(\\)/value\\\[0\\\]: $why" }
    return "library\\(\"\[^\"\]*\"\\)/cell\\(\"$cell\"\\)/\\S*/$kind\\(\"\[^\"\]*\"\\)/values\\\[$k\\\]: $why[re_quote " and abs [spec tolerances liberty_regen_abs_ns] ns"]"
}

test committed_equals_regenerated {
    foreach c $::corners {
        assert {[file exists [regen $c]]} "no [regen $c]: run make"
        assert {[file exists [committed $c]]} "no [committed $c]: run make lib-update"
        must_pass tclsh $::cmp [committed $c] [regen $c]
    }
}

# The timing groups CELL's function implies: {related_pin pin when sense} each; a worst-side-state
# cell (`side_states worst`) has one per input, output and sense, without `when`.
proc want_arcs {cell} {
    set f [utfa_func $cell]
    set gs [cell_groups [dict get $f inputs] [dict get $f functions]]
    if {[dict exists $f side_states] && [dict get $f side_states] eq "worst"} { set gs [merge_states $gs] }
    lmap g $gs {
        list [dict get $g input] [dict get $g output] [expr {[dict exists $g when] ? [dict get $g when] : ""}] [dict get $g sense]
    }
}

# OpenSTA and OpenROAD read both corners without a word, and see every arc of each cell, the
# conditional ones with their `when`.
foreach cell $cells {
    test sta_and_openroad_read_cleanly/$cell {
        set d [scratch readers/$cell]
        set s "foreach f {[lmap c $::corners {committed $c}]} { read_liberty \$f }\n"
        append s "report_lib_cell [file rootname [libname tt]]/$cell\nexit\n"
        utfa_write [file join $d read.tcl] $s
        set want [want_arcs $cell]
        foreach tool {sta openroad} {
            set out [must_pass $tool -no_init -exit [file join $d read.tcl]]
            assert {![regexp -nocase {warning|error} $out]} "$tool: [string range $out end-600 end]"
            assert {[regexp -line "^Cell $cell\$" $out]} "$tool reported no cell $cell: $out"
            set arcs [regexp -all -line {^ \S+ -> \S+$} $out]
            set whens [regexp -all -line {^  when \S} $out]
            assert {$arcs == [llength $want]} "$tool: $cell has $arcs arcs, its function [llength $want]"
            assert {$whens == [llength [lsearch -all -not -index 2 $want {}]]} "$tool: $cell has $whens conditional arcs"
        }
    }
}

# Header figures straight from the spec: units, thresholds, derate, max transition, indices,
# operating conditions.
proc header_errors {file corner} {
    set want [dict create]
    set L [spec liberty]
    foreach k {time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit delay_model
               slew_derate_from_library default_max_transition} { dict set want $k [dict get $L $k] }
    foreach k {input_threshold_pct output_threshold_pct slew_lower_threshold_pct slew_upper_threshold_pct} {
        foreach e {rise fall} { dict set want ${k}_$e [dict get $L $k] }
    }
    dict set want capacitive_load_unit [dict get $L capacitive_load_unit]
    dict set want nom_voltage [spec corners $corner vdd]
    dict set want nom_temperature [spec corners $corner temperature]
    set bad {}; set seen {}
    foreach s [lib_statements [utfa_read $file] $file] {
        lassign $s path name args
        set v [stmt_values {*}$args]
        if {$path eq "library" && [dict exists $want $name]} {
            lappend seen $name
            set w [dict get $want $name]
            set ok [expr {[llength $v] == [llength $w]}]
            foreach x $v y $w { if {!($x eq $y || ([string is double -strict $x] && [string is double -strict $y] && $x == $y))} { set ok 0 } }
            if {!$ok} { lappend bad "$name is $v, spec $w" }
        }
        if {$path eq "library operating_conditions" && $name in {voltage temperature}} {
            set w [spec corners $corner [expr {$name eq "voltage" ? "vdd" : "temperature"}]]
            if {$v != $w} { lappend bad "operating_conditions $name $v, spec $w" }
        }
        if {$name in {index_1 index_2}} {
            set w [spec liberty [expr {$name eq "index_1" ? "slew_index" : "load_index"}]]
            if {[llength $v] != [llength $w]} { lappend bad "[join $path /] $name has [llength $v] points" } else {
                foreach x $v y $w { if {$x != $y} { lappend bad "[join $path /] $name $x, spec $y"; break } }
            }
        }
    }
    foreach k [dict keys $want] { if {$k ni $seen} { lappend bad "no $k" } }
    return $bad
}

test header_follows_spec {
    foreach c $::corners {
        set bad [header_errors [committed $c] $c]
        assert {![llength $bad]} "[committed $c]: [join [lrange $bad 0 5] {; }]"
    }
    # the check itself must catch a wrong threshold and a wrong index point
    set t [utfa_read $::tt]
    set hi [spec liberty slew_upper_threshold_pct]
    set f [plant hdr_thr [string map [list "slew_upper_threshold_pct_rise : $hi;" "slew_upper_threshold_pct_rise : [expr {$hi - 10}];"] $t]]
    set bad [header_errors $f tt]
    assert {$bad eq [list "slew_upper_threshold_pct_rise is [expr {$hi - 10}], spec $hi"]} "a threshold 10 % off: $bad"
    set x [lindex [spec liberty load_index] 3]
    set f [plant hdr_idx [regsub [re_quote $x] $t [format %.4g [expr {$x * 1.01}]]]]
    set bad [header_errors $f tt]
    assert {$bad eq [list "library/lu_table_template index_2 [format %.4g [expr {$x * 1.01}]], spec $x"]} "a moved load index: $bad"
}

# The `when` of every leakage_power group, per cell, of a Liberty's statements.
proc leakage_whens {stmts} {
    set out [dict create]
    foreach st $stmts {
        lassign $st path name args
        if {$name eq "cell\{"} { set cell [lindex [stmt_values {*}$args] 0]; dict set out $cell {} }
        if {$name eq "when" && [lindex $path end] eq "leakage_power"} { dict lappend out $cell [stmt_values {*}$args] }
    }
    return $out
}

# Arcs from the function: every input->output pair that the function makes sensitive, one group per
# sensitizing side state with `when` where there are several; leakage for every input state.
# Every cell of the list, in each corner's Liberty (committed; the regenerated one equals it).
foreach cell $cells {
    test arcs_follow_function/$cell {
        foreach c $::corners {
            set stmts [lib_statements [utfa_read [committed $c]] [committed $c]]
            set groups [lib_groups $stmts timing]
            set leak [leakage_whens $stmts]
            assert {[dict exists $groups $cell]} "[committed $c] has no cell $cell: run make lib-update"
            set got {}
            dict for {pin gs} [dict get $groups $cell] {
                foreach g $gs {
                    lappend got [list [dict get $g related_pin] $pin [expr {[dict exists $g when] ? [dict get $g when] : ""}] [dict get $g timing_sense]]
                }
            }
            assert {[lsort $got] eq [lsort [want_arcs $cell]]} "$c $cell: arcs $got"
            set states [lmap s [all_states [dict get [utfa_func $cell] inputs]] {state_when $s}]
            assert {[lsort [dict get $leak $cell]] eq [lsort $states]} "$c $cell: leakage whens [dict get $leak $cell]"
        }
    }
}

# The derivation on known functions: a half adder (two unate arcs, two non-unate arcs in two
# states each), an inverter, a 3-input majority (unate, two states each), a 3-input sum (every
# input in four states, two of each sense).
test arcs_derivation {
    set g [lmap x [cell_groups {A B} {COUT {A&B} SUM {A^B}}] {
        list [dict get $x input] [dict get $x output] [expr {[dict exists $x when] ? [dict get $x when] : ""}] [dict get $x sense] }]
    set want {{A COUT {} positive_unate} {B COUT {} positive_unate}
              {A SUM !B positive_unate} {A SUM B negative_unate} {B SUM !A positive_unate} {B SUM A negative_unate}}
    assert {[lsort $g] eq [lsort $want]} "half adder: $g"
    set g [cell_groups {A} {Y !A}]
    assert {[llength $g] == 1 && [dict get [lindex $g 0] sense] eq "negative_unate" && ![dict exists [lindex $g 0] when]}
    set g [cell_groups {A B C} {X {(A&B)|(A&C)|(B&C)}}]
    assert {[llength $g] == 6} "maj3 gives [llength $g] groups"
    foreach x $g { assert {[dict get $x sense] eq "positive_unate" && [dict exists $x when]} }
    set g [cell_groups {A B CIN} {SUM {A^B^CIN}}]
    assert {[llength $g] == 12} "sum3 gives [llength $g] groups"
    assert {[llength [lsearch -all -index 1 [lmap x $g {list x [dict get $x sense]}] positive_unate]] == 6}
    assert {[lsort -unique [lmap x $g {dict get $x when}]] eq [lsort [list !B&!CIN !B&CIN B&!CIN B&CIN !A&!CIN !A&CIN A&!CIN A&CIN !A&!B !A&B A&!B A&B]]}
}

# Worst-side-state picks (flow/worst.tcl) on a made-up screening of a 3-input sum. Each need (per
# arc, sense and output edge the delay and the transition; per arc and output edge the energy)
# takes the worst state within 1 % (0.5 ps for times), sharing stimuli where it can: a state just
# inside the tolerance serves, just past it the worst's own stimulus is tabulated too (each limit
# both ways); the Liberty groups name the state each table came from.
proc screening {groups vals} {
    set sc [dict create]
    for {set gi 0} {$gi < [llength $groups]} {incr gi} {
        foreach edge {rise fall} { dict set sc $gi $edge {0.1 0.100 0.050 0.010} }
    }
    foreach {gi edge v} $vals { dict set sc $gi $edge $v }
    return $sc
}
# The stimuli of input IN that PICKS tabulates.
proc picked_of {groups picks in} {
    llength [lsort -unique [lmap gi [picked_groups $groups $picks] { if {[dict get [lindex $groups $gi] input] eq $in} { dict get [lindex $groups $gi] side } else continue }]]
}
test worst_state_picks {
    # S = A^B^C: groups 0-3 are A with B,C = 00 (positive), 01, 10 (negative), 11 (positive)
    set groups [cell_groups {A B C} {S {A^B^C}}]
    assert {[llength [merge_states $groups]] == 6 && ![dict exists [lindex [merge_states $groups] 0] when]} "merged: [merge_states $groups]"
    set ttol {rel 0.01 abs 0.0005}; set etol {rel 0.01 abs 0.0}
    # A rising, positive: state 0 is the slowest, 3 has the largest transition and energy.
    # d3 t0 e0 -> delay, transition and energy picks, stimuli of A tabulated (one per sense at least)
    foreach {d3 t0 e0 want} {
        0.110   0.05941 0.019801 {0 0 0 2}
        0.110   0.05939 0.019801 {0 3 3 3}
        0.110   0.05941 0.019799 {0 3 3 3}
        0.1189  0.05 0.010 {3 3 3 2}
        0.1187  0.05 0.010 {0 3 3 3}
    } {
        set sc [screening $groups [list 0 rise [list 0.1 0.120 $t0 $e0] 3 rise [list 0.1 $d3 0.060 0.020]]]
        set p [worst_picks $groups $sc $ttol $etol]
        set got [list [dict get $p timing {A S positive_unate} rise delay] [dict get $p timing {A S positive_unate} rise trans] \
            [dict get $p power {A S} rise] [picked_of $groups $p A]]
        assert {$got eq $want} "d3 $d3 t0 $t0 e0 $e0: picks $got, expected $want"
    }
    # the groups take each table from its pick and name its state
    set tabs [dict create]
    foreach gi [picked_groups $groups $p] {
        set t [dict create side [dict get [lindex $groups $gi] side]]
        foreach k {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} { dict set t $k [list $k $gi] }
        dict set tabs $gi $t
    }
    lassign [worst_groups $groups $p $tabs] timing power
    set g [lindex $timing 0]
    assert {[dict get $g cell_rise] eq {cell_rise 0} && [dict get $g rise_transition] eq {rise_transition 3}} "tables: $g"
    assert {[dict get $g from cell_rise] eq "!B&!C" && [dict get $g from rise_transition] eq "B&C"} "from: [dict get $g from]"
    assert {[dict get [lindex $power 0] rise_power] eq {rise_power 3} && [dict get [lindex $power 0] from rise_power] eq "B&C"} "power: [lindex $power 0]"
}

# Each quantity's pick is the largest state, whether it comes first or last among the states: a
# clear winner (the others 50 % below) and a near tie (both within the tolerance, both stimuli
# tabulated because the other two quantities each need one of them), on either output edge.
# A-rising groups of S = A^B^C in the positive sense are states 0 (B,C = 00) and 3 (11); the
# energy need covers states 0-3.
test worst_state_picks_first_and_last {
    set groups [cell_groups {A B C} {S {A^B^C}}]
    set ttol {rel 0.01 abs 0.0005}; set etol {rel 0.01 abs 0.0}
    # quantity -> {field of the screening, the clear value, the near-tie pair (larger first)}
    set q {delay {1 0.150 {0.1200 0.1196}} trans {2 0.075 {0.0600 0.0597}} energy {3 0.015 {0.02000 0.01990}}}
    foreach edge {rise fall} {
        dict for {qty d} $q {
            lassign $d field clear pair
            foreach {top other} {0 3 3 0} {
                # clear: only state TOP is larger
                set sc [screening $groups {}]
                dict set sc $top $edge [lreplace [dict get $sc $top $edge] $field $field $clear]
                set p [worst_picks $groups $sc $ttol $etol]
                set got [expr {$qty eq "energy" ? [dict get $p power {A S} $edge] : [dict get $p timing {A S positive_unate} $edge $qty]}]
                assert {$got == $top} "$qty $edge, state $top clearly largest: picked $got"
                # near tie: TOP has the larger of the pair, OTHER the smaller; the other two
                # quantities are clearly largest one in TOP, one in OTHER
                set sc [screening $groups {}]
                foreach gi [list $top $other] v $pair { dict set sc $gi $edge [lreplace [dict get $sc $gi $edge] $field $field $v] }
                set force [lsearch -all -inline -exact -not [dict keys $q] $qty]
                foreach f $force gi [list $top $other] {
                    set fd [dict get $q $f]
                    dict set sc $gi $edge [lreplace [dict get $sc $gi $edge] [lindex $fd 0] [lindex $fd 0] [lindex $fd 1]]
                }
                set p [worst_picks $groups $sc $ttol $etol]
                assert {[picked_of $groups $p A] >= 2} "$qty $edge: the near tie's states are not both tabulated"
                set got [expr {$qty eq "energy" ? [dict get $p power {A S} $edge] : [dict get $p timing {A S positive_unate} $edge $qty]}]
                assert {$got == $top} "$qty $edge, near tie with the larger in state $top: picked $got"
            }
        }
    }
}

# Input capacitance is the largest over the side states, per input edge, whichever state holds
# it: on the grid (char_tables) and at the screening point of a worst-state cell (screen_caps),
# each with the largest in the first state and in the last. |q| / VDD, VDD 1 V: charges of
# 2 fC and 1 fC give 0.002 and 0.001 pF.
test input_cap_is_largest_over_states {
    set groups [cell_groups {A B} {Y {A^B}}]
    set slews [spec liberty slew_index]; set loads [spec liberty load_index]
    set ds [lsearch -exact -real $slews [spec datasheet_point input_slew]]
    set dl [lsearch -exact -real $loads [spec datasheet_point load]]
    # per group {rise charge, fall charge} (C): A's states (groups 0 and 1) in one order, then the other
    foreach qs {{{2e-15 -1e-15} {1e-15 -3e-15}} {{1e-15 -3e-15} {2e-15 -1e-15}}} {
        set pts [dict create]; set pins [dict create]
        for {set gi 0} {$gi < [llength $groups]} {incr gi} {
            lassign [expr {$gi < 2 ? [lindex $qs $gi] : {0.5e-15 -0.5e-15}}] q1 q2
            for {set si 0} {$si < [llength $slews]} {incr si} {
                set x [lindex $slews $si]
                for {set ci 0} {$ci < [llength $loads]} {incr ci} {
                    dict set pts $gi,$si,$ci [list rise [list $x 0.1 0.05 0.01] fall [list $x 0.1 0.05 0.01]]
                    dict set pins $gi,$si,$ci [list $x $x $q1 $q2 0 0]
                }
            }
        }
        lassign [char_tables $groups $pts $pins $slews $loads 1.0 test] - caps
        set got [lmap e {rise fall} { format %.6g [dict get $caps A $e] }]
        assert {$got eq {0.002 0.003}} "grid, charges $qs: A's caps $got, want 0.002 0.003"
        set caps [screen_caps $groups $pins $ds $dl 1.0]
        set got [lmap e {rise fall} { format %.6g [dict get $caps A $e] }]
        assert {$got eq {0.002 0.003}} "screening, charges $qs: A's caps $got, want 0.002 0.003"
    }
}

# max_capacitance is the largest load of the index, in whichever order the index comes; and in
# the committed Liberty of each CI corner every output of every cell has the spec's largest load.
source [file join $::utfa::root flow liberty.tcl]
test max_capacitance_from_load_index {
    set loads [spec liberty load_index]; set slews [spec liberty slew_index]
    set top [format %.6g [tcl::mathfunc::max {*}$loads]]
    foreach order [list $loads [lreverse $loads]] {
        set ch [dict create cell made_up slews $slews loads $order leakage {{!A 1.0} {A 2.0}} inputs A \
            caps {A {rise 0.001 fall 0.001}} outputs Y functions {Y !A} groups {}]
        set got [regexp -inline -all {max_capacitance : (\S+);} [lib_cell $ch 1.0]]
        assert {[lindex $got 1] eq $top} "loads $order: max_capacitance [lindex $got 1], want $top"
    }
    foreach c $::corners {
        set n 0
        foreach st [lib_statements [utfa_read [committed $c]] [committed $c]] {
            lassign $st path name args
            if {$name ne "max_capacitance"} continue
            assert {[stmt_values {*}$args] == $top} "[committed $c]: max_capacitance [stmt_values {*}$args] in [join $path /], want $top"
            incr n
        }
        set nout [tcl::mathop::+ {*}[lmap cell $::cells { llength [dict get [utfa_func $cell] outputs] }]]
        assert {$n == $nout} "[committed $c]: $n max_capacitance entries for $nout outputs"
    }
}

# The characterizer needs the logic check's settle time (swing data) of the cell and corner:
# missing, garbled, or another cell's or corner's is bad input naming the file, never "no settle
# time". Run in a scratch copy of the project (tests/lib.tcl project_copy, flow and the cell's folder
# its own) whose build/ holds the planted swing file, so that the characterizer looks for it where it
# always does; it stops before any simulation. The real swing data of every cell and corner reads.
foreach cell $cells {
    test swing_data_required/$cell {
        set d [project_copy swing/$::cell [list flow [file join cells $::cell]]]
        set other [lindex [lsearch -all -inline -exact -not $::cells $::cell] 0]
        foreach c $::corners {
            set real [file join $::utfa::build cells $::cell swing.$c.tcl]
            assert {[file exists $real]} "no $real: run make"
            set x [settle_extra $real $::cell $c [spec corners $c vdd]]
            assert {[string is double -strict $x] && $x >= 0} "$real: settle extra $x"
            set sw [file join $d build cells $::cell swing.$c.tcl]
            set drv [file join $::utfa::build char $c driver.tcl]
            set swing {}; source $real
            set oc [lindex [lsearch -all -inline -exact -not $::corners $c] 0]
            foreach {what text why} [list \
                missing "" "no swing data of $::cell at $c (the logic check's settle time, flow/simulate.tcl): run the cell's logic check first" \
                garbled "set swing \{cell $::cell\n" "swing data does not read: *" \
                no_settle "set swing [list [dict remove $swing worst_output_settle_ns]]\n" "swing data has no worst_output_settle_ns" \
                other_cell "set swing [list [dict replace $swing cell $other]]\n" "swing data of $other at $c, not $::cell at $c" \
                other_corner "set swing [list [dict replace $swing corner $oc]]\n" "swing data of $::cell at $oc, not $::cell at $c" \
                not_a_time "set swing [list [dict replace $swing worst_output_settle_ns soon]]\n" "swing data: worst_output_settle_ns 'soon' is not a time"] {
                file delete $sw
                if {$what ne "missing"} { utfa_write $sw $text }
                set rc [catch {exec tclsh [file join $d flow characterize.tcl] $::cell -corner $c -driver $drv -out [file join $d x.char.tcl]} out opts]
                assert {$rc && [lindex [dict get $opts -errorcode] 2] == 2} "$what swing data at $c: not bad input: $out"
                assert {[string match "utfa: $sw: $why" $out]} "$what swing data at $c: $out"
            }
        }
    }
}

# Tables are read at the index slews from the measured (pin slew, value) pairs: piecewise linear
# inside, the end segments extended outside; pin slews within 10 % merged into their mean (a
# reversed or nearly equal pair at the fast end would make the extrapolation noise).
# The grid's sessions side by side: every stimulus in exactly one part, for any number of parts.
test grid_parts_deal_every_stimulus_once {
    set groups [cell_groups {A B C} {Y {(A&B)|C}}]
    set n [llength [stimuli $groups]]
    set z [lrepeat 7 0.0]
    set drv [dict create cw $z reach_rise $z reach_fall $z settle_rise $z settle_fall $z]
    foreach parts [list 1 3 $n [expr {$n + 2}]] {
        set seen {}
        for {set k 0} {$k < $parts} {incr k} {
            foreach l [deck_stimuli $groups {0} {0} [spec liberty slew_index] [spec liberty load_index] 1.8 0.001 $drv [list $k $parts]] {
                # each stimulus ends by flattening its input's source
                if {[regexp {^alter vin_(\S+) pulse = \[ 0 0 0 } $l -> in]} { lappend seen $in }
            }
        }
        assert {[llength $seen] == $n} "$parts parts: [llength $seen] stimuli of $n dealt"
        set want [lsort [lmap gs [stimuli $groups] { dict get [lindex $gs 0 1] input }]]
        assert {[lsort $seen] eq $want} "$parts parts: stimuli $seen, want $want"
    }
}

test pin_slew_interpolation {
    set xs {0.02 0.04 0.08}; set ys {1.0 2.0 2.5}
    assert {abs([pwl_at $xs $ys 0.03] - 1.5) < 1e-12} "inside: [pwl_at $xs $ys 0.03]"
    assert {abs([pwl_at $xs $ys 0.01] - 0.5) < 1e-12} "below: [pwl_at $xs $ys 0.01]"
    assert {abs([pwl_at $xs $ys 0.16] - 3.5) < 1e-12} "above: [pwl_at $xs $ys 0.16]"
    # the first two 5 % apart and reversed: one point (0.0205, 1.5)
    set v [pwl_at {0.021 0.020 0.08} {1.0 2.0 3.0} 0.05025]
    assert {abs($v - 2.25) < 1e-12} "merged: $v"
    assert {[catch {pwl_at {0.02 0.021} {1 2} 0.01}]} "a single merged point must not extrapolate"
}

# A characterization without its driver calibration, or with one for other slews, is bad input.
test driver_calibration_checked {
    set d [scratch driver]
    set c [lindex $::cells 0]
    set char [file join $::utfa::root flow characterize.tcl]
    set rc [catch {exec tclsh $char $c -corner tt -driver [file join $d none.tcl] -out [file join $d x.char.tcl]} out opts]
    assert {$rc && [lindex [dict get $opts -errorcode] 2] == 2 && [string match "utfa: [file join $d none.tcl]: no driver calibration for tt*" $out]} "missing calibration: $out"
    set f [utfa_write [file join $d drv.tcl] "set driver {cell sky130_fd_sc_hd__buf_8 corner tt slews {0.01 0.1} cw {0 0.1} reach_rise {1 1} reach_fall {1 1} settle_rise {1 1} settle_fall {1 1}}\n"]
    set rc [catch {exec tclsh $char $c -corner tt -driver $f -out [file join $d x.char.tcl]} out opts]
    assert {$rc && [lindex [dict get $opts -errorcode] 2] == 2 && [string match "utfa: $f: driver calibration is for slews 0.01 0.1, the spec has *" $out]} "other slews: $out"
}

# Planted faults on copies of each CI corner's committed Liberty against itself: one entry
# damaged, the gate fails on that entry alone, naming it and why; just inside the tolerance
# passes. The tolerances are the spec's: liberty_regen_rel on every figure, liberty_regen_abs_ns
# on delay and transition tables.
set rel [spec tolerances liberty_regen_rel]; set absns [spec tolerances liberty_regen_abs_ns]
foreach corner $corners {
    test planted_delay_halved/$corner {
        set ref [committed $corner]
        lassign [damage [utfa_read $ref] cell_rise max {$v * 0.5}] t old new cell kind k
        gate_fails [plant halved-$corner $t $corner] $ref [list [number_line $cell $kind $k $old $new]]
    }

    # just past the relative tolerance either way: a delay and a figure that is not a time (leakage)
    test planted_past_rel_high_and_low/$corner {
        set ref [committed $corner]
        foreach f [list [expr {1 + $rel + 0.001}] [expr {1 - $rel - 0.001}]] {
            lassign [damage [utfa_read $ref] cell_fall max "\$v * $f"] t old new cell kind k
            gate_fails [plant past-$corner-$f $t $corner] $ref [list [number_line $cell $kind $k $old $new]]
            lassign [damage_leak [utfa_read $ref] $f] t old new cell
            gate_fails [plant leak-$corner-$f $t $corner] $ref [list [number_line $cell leakage 0 $old $new]]
        }
    }

    test just_inside_rel_passes/$corner {
        set ref [committed $corner]
        foreach f [list [expr {1 + $rel - 0.001}] [expr {1 - $rel + 0.001}]] {
            lassign [damage [utfa_read $ref] cell_fall max "\$v * $f"] t old new
            assert {$new != $old} "cell_fall x $f left $old as it was"
            must_pass tclsh $::cmp [plant inside-$corner-$f $t $corner] $ref
            lassign [damage_leak [utfa_read $ref] $f] t old new
            assert {$new != $old} "leakage x $f left $old as it was"
            must_pass tclsh $::cmp [plant leakin-$corner-$f $t $corner] $ref
        }
    }

    # The absolute floor applies to delay/transition tables only: on the smallest transition,
    # 0.1 ps inside it passes and 0.1 ps past it fails, either way.
    test abs_floor/$corner {
        set ref [committed $corner]
        foreach d [list [expr {$absns - 0.0001}] [expr {-($absns - 0.0001)}]] {
            lassign [damage [utfa_read $ref] {rise_transition fall_transition} minabs "\$v + $d"] t old new
            assert {abs($old) * $rel < abs($d)} "smallest transition $old too large for this case"
            must_pass tclsh $::cmp [plant absin-$corner-[format %g $d] $t $corner] $ref
        }
        foreach d [list [expr {$absns + 0.0001}] [expr {-($absns + 0.0001)}]] {
            lassign [damage [utfa_read $ref] {rise_transition fall_transition} minabs "\$v + $d"] t old new cell kind k
            gate_fails [plant absout-$corner-[format %g $d] $t $corner] $ref [list [number_line $cell $kind $k $old $new]]
        }
    }

    test planted_structure_changes/$corner {
        set ref [committed $corner]
        set t [utfa_read $ref]
        set lib {library\("[^"]*"\)}
        # a swapped edge: cell_rise and cell_fall tables exchanged in name (the first timing group's
        # first table is now a cell_fall)
        set s [string map {"cell_rise (" "cell_fall (" "cell_fall (" "cell_rise ("} $t]
        gate_fails [plant swap_edge-$corner $s $corner] $ref [list "structure: '$lib/\\S*/timing\\(\\)/cell_fall\\\{' against '$lib/\\S*/timing\\(\\)/cell_rise\\\{'"]
        # a swapped sense
        set s [regsub {timing_sense : "negative_unate"} $t {timing_sense : "positive_unate"}]
        gate_fails [plant swap_sense-$corner $s $corner] $ref [list "$lib/\\S*/timing\\(\\)/timing_sense\\\[0\\\]: 'positive_unate' against 'negative_unate'"]
        # a lost condition: the first `when` of a timing group
        set s [regsub {(timing \(\) \{[^\}]*?)\n\s*when : "[^"]*";} $t {\1}]
        assert {$s ne $t} "no timing group with a when"
        set n [llength [lib_statements $t $ref]]
        gate_fails [plant no_when-$corner $s $corner] $ref [list \
            "structure: [expr {$n - 1}] statements in \\S+, $n in [re_quote $ref]" \
            "structure: '$lib/\\S*/timing\\(\\)/sdf_cond' against '$lib/\\S*/timing\\(\\)/when'"]
        # a table one entry short
        set s [regsub {(values \("[^"]*), [-0-9.e+]+"} $t {\1"}]
        set nv [expr {[llength [spec liberty slew_index]] * [llength [spec liberty load_index]]}]
        gate_fails [plant short-$corner $s $corner] $ref [list "$lib/\\S*/values: [expr {$nv - 1}] values against $nv"]
    }

    # A Liberty without its first cell: the gate names the cell that stands in its place first.
    test planted_cell_missing/$corner {
        set ref [committed $corner]
        set t [utfa_read $ref]
        lassign [lrange $::cells 0 1] c0 c1
        set a [string first "    cell (\"$c0\")" $t]; set b [string first "    cell (\"$c1\")" $t]
        assert {$a > 0 && $b > $a} "no cells $c0 then $c1 in $ref"
        set s [string replace $t $a [expr {$b - 1}]]
        set n [llength [lib_statements $t $ref]]; set m [llength [lib_statements $s $ref]]
        set out [must_fail tclsh $::cmp [plant no_cell-$corner $s $corner] $ref]
        assert {[string match "*\nlibcompare: FAIL structure: $m statements in *, $n in $ref\n*" "\n$out\n"]} "no statement count line: $out"
        assert {[regexp -line "^libcompare: FAIL library\\(\"\[^\"\]*\"\\)/cell\\\{\\\[0\\\]: '$c1' against '$c0'\$" $out]} "no line naming the cells: $out"
    }
}

test bad_input_exit_2 {
    set d [scratch badinput]
    set rc [catch {exec tclsh $::cmp [file join $d none.lib] $::tt} out opts]
    assert {$rc && [lindex [dict get $opts -errorcode] 2] == 2 && $out eq "utfa: [file join $d none.lib]: missing file"} "missing file: $out"
    set rc [catch {exec tclsh $::cmp $::tt} out opts]
    assert {$rc && [lindex [dict get $opts -errorcode] 2] == 2 && [string match "*usage: libcompare.tcl A.lib REF.lib" $out]} "one file: $out"
    # no options: the tolerances are the spec's alone
    set rc [catch {exec tclsh $::cmp $::tt $::tt -rel 0.5} out opts]
    assert {$rc && [lindex [dict get $opts -errorcode] 2] == 2 && [string match "*usage: libcompare.tcl A.lib REF.lib" $out]} "an option: $out"
    set rc [catch {exec tclsh [file join $::utfa::root flow characterize.tcl] [lindex $::cells 0] -corner xx} out opts]
    assert {$rc && [lindex [dict get $opts -errorcode] 2] == 2 && $out eq "utfa: unknown corner xx"} "unknown corner: $out"
    foreach o {-func -swing} {
        set rc [catch {exec tclsh [file join $::utfa::root flow characterize.tcl] [lindex $::cells 0] $o [file join $d x.tcl]} out opts]
        assert {$rc && [lindex [dict get $opts -errorcode] 2] == 2 && $out eq "utfa: unknown option $o"} "option $o: $out"
    }
}

done_tests
