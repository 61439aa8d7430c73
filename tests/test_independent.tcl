# Gate 8 on every cell of the list: the independent bench (verify/bench.tcl) against the Liberty and
# the datasheet, with damaged Liberty copies built here: a factor of 2 per entry type, swapped
# rise/fall, swapped unateness, min-for-max; and each tolerance just inside (must pass) and just
# past (must fail) on both sides. The re-simulated arc (the bench's own driver tuned to the
# datasheet slew, rows "resim (active driver) ...") gets the same: its tolerance both ways, and the
# four mistakes planted on its own Liberty group. A worst-side-state cell (one group per arc and
# sense, no `when`) gets the analogues of the when-group plants: min-for-max is its table scaled to
# the bench's fastest state (the "worst state" row must fail, and that row's own limit is tested
# just inside and past), and the states swapped is its negative group labeled positive.
# Reads the bench results and Liberty that `make` wrote.
# shard: cell (tests/run.tcl runs this file once per cell of the list, side by side)
source [file join [file dirname [info script]] lib.tcl]
source [file join $::utfa::root verify lib.tcl]
source [file join $::utfa::root verify check.tcl]

set tcl [info nameofexecutable]
set bench [file join $::utfa::root verify bench.tcl]
set cells [test_cells]
set tol {delay 0.15 energy 0.15 leak 0.10 resim 0.05}
# the absolute floors beside them (ns, pJ): where the floor is the larger, it is the limit tested
set tol_abs {delay 0.005 energy 0.001}
assert {[dict get $tol resim] == [spec tolerances arc_resim_rel]}

# ---- Liberty text surgery (on copies) --------------------------------------------------------
# Index of the brace closing the one opened at OPEN.
proc brace_end {text open} {
    set depth 0; set n [string length $text]
    for {set i $open} {$i < $n} {incr i} {
        switch -- [string index $text $i] {
            "\{" { incr depth }
            "\}" { if {[incr depth -1] == 0} { return $i } }
        }
    }
    error "unbalanced braces"
}

# Span {s e} of the first group matching HEAD (regexp of its head, parentheses included) in span SP whose own
# text matches every regexp in PREDS.
proc group {text sp head {preds {}}} {
    lassign $sp s e
    set i $s
    while {[regexp -start $i -indices "${head}\\s*\\\{" $text m]} {
        lassign $m a b
        if {$a > $e} break
        set z [brace_end $text $b]
        set body [string range $text $a $z]
        set ok 1
        foreach p $preds { if {![regexp $p $body]} { set ok 0 } }
        if {$ok} { return [list $a $z] }
        set i [expr {$b + 1}]
    }
    error "no group /$head/ with $preds"
}

proc whole {text} { list 0 [expr {[string length $text] - 1}] }
# The group of CELL (a Liberty holds every cell of the list), and pin NAME in it.
proc cellspan {text cell} { group $text [whole $text] "cell\\s*\\(\\s*\"?$cell\"?\\s*\\)" }
proc pin {text cell name} { group $text [cellspan $text $cell] "pin\\s*\\(\\s*\"?$name\"?\\s*\\)" }
# The timing (or internal_power) group of CELL's output OUT for related pin IN, optional `when`
# and timing_sense (the two groups of a worst-state arc differ only in it).
proc arc {text cell out in {type timing} {when ""} {sense ""}} {
    set p [list "related_pin\\s*:\\s*\"?$in\"?\\s*;"]
    if {$when ne ""} { lappend p "when\\s*:\\s*\"[string map {! \\!} $when]\"\\s*;" }
    if {$sense ne ""} { lappend p "timing_sense\\s*:\\s*\"?$sense\"?\\s*;" }
    group $text [pin $text $cell $out] "$type\\s*\\(\\s*\\)" $p
}

# Replace the text of span SP by CMD applied to it.
proc edit {text sp cmd} {
    lassign $sp s e
    string replace $text $s $e [{*}$cmd [string range $text $s $e]]
}

# Values of table KIND in a group text, mapped by CMD (called with row col value).
proc map_table {kind cmd g} {
    set t [group $g [whole $g] "$kind\\s*\\(\[^)\]*\\)"]
    lassign $t s e
    set tab [string range $g $s $e]
    regexp -indices {values\s*\(([^;]*)\)\s*;} $tab -> vi
    lassign $vi vs ve
    set rows {}; set r 0
    foreach row [regexp -all -inline {"[^"]*"} [string range $tab $vs $ve]] {
        set c 0; set vals {}
        foreach x [split [string trim $row \"] ,] {
            lappend vals [format %.9g [{*}$cmd $r $c [string trim $x]]]
            incr c
        }
        lappend rows "\"[join $vals {, }]\""
        incr r
    }
    set tab [string replace $tab $vs $ve [join $rows ", \\\n"]]
    string replace $g $s $e $tab
}
proc scale {k r c v} { expr {$v * $k} }
proc at_point {i j val r c v} { expr {$r == $i && $c == $j ? $val : $v} }
proc swap2 {a b g} {
    set g [string map [list "$a (" "@@X@@ ("] $g]
    set g [string map [list "$b (" "$a ("] $g]
    string map [list "@@X@@ (" "$b ("] $g
}
# (OLD is a regexp; NEW is literal: `&` and `\` are escaped for regsub, e.g. when "A&!B")
proc set_attr {name old new g} { regsub "(${name}\\s*:\\s*\"?)${old}(\"?\\s*;)" $g "\\1[string map {\\ \\\\ & \\&} $new]\\2" }
proc set_value {new g} { regsub {(value\s*:\s*)[-0-9.eE+]+} $g "\\1$new" }
proc set_cap {attr new g} { regsub "(\\m$attr\\s*:\\s*)\[-0-9.eE+\]+" $g "\\1$new" }
# Group text G without its table KIND.
proc drop_table {kind g} {
    lassign [group $g [whole $g] "$kind\\s*\\(\[^)\]*\\)"] s e
    string replace $g $s $e
}
# Run the gate with ARGS; it must stop as bad input (exit 2) with the one line MSG.
proc bad_input {msg args} {
    set rc [catch {exec $::tcl $::bench {*}$args} out opts]
    assert {$rc && [lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS" && [lindex [dict get $opts -errorcode] 2] == 2} "not bad input (exit 2): $out"
    assert {$out eq $msg} "message '$out', want '$msg'"
}

# Write TEXT as a damaged copy and run the check on it; returns {exit-code output}.
proc run_copy {cell corner name text} {
    set d [scratch $cell-$corner-$name]
    set f [file join $d damaged.lib]
    utfa_write $f $text
    set rc [catch {exec $::tcl $::bench $cell -corner $corner -nosim -lib $f 2>@1} out]
    return [list $rc $out]
}
# Row WHAT must have status ST (ok|FAIL) in OUT (rows: status in columns 0-3, name from 6).
proc row_is {out what st} {
    foreach line [split $out \n] {
        if {[string first "$what " [string range $line 6 end]] != 0} continue
        set got [string trim [string range $line 0 3]]
        assert {$got eq $st} "row '$what' is $got, expected $st"
        return
    }
    error "no row '$what' in the check output"
}
# A damaged copy must fail the gate, on row WHAT.
proc must_catch {cell corner name text what} {
    lassign [run_copy $cell $corner $name $text] rc out
    assert {$rc != 0} "$name passed the gate"
    row_is $out $what FAIL
}

proc bench_results {cell corner} {
    set f [file join $::utfa::build bench $cell $corner results.tcl]
    assert {[file exists $f]} "no $f: run make"
    set bench {}
    source $f
    return $bench
}
# The bench cases the check compares Liberty group G (vlib) of output OUT from IN with on output
# edge EDGE: {value slew side} of each state the group covers (its `when`; a timing group's sense);
# KEY delay|trans|energy.
proc bench_cases {res g out in edge key} {
    set when [vlib::attr $g when]; set sense [vlib::attr $g timing_sense]
    set cs {}
    foreach c [vcheck::cases $res $out $in d] {
        if {[dict get $c odir] ne $edge || ![vcheck::covers $when [dict get $c side] $in]} continue
        if {$sense ne "" && [dict get $c sense] ne $sense} continue
        lappend cs [list [dict get $c $key] [dict get $c slew] [dict get $c side]]
    }
    assert {[llength $cs]} "no bench edge $in->$out $edge"
    return $cs
}
# {bench liberty} as the check compares table KIND of G: the worst bench value over its states and
# the largest table lookup at their slews (one state for a `when` group).
proc check_pair {res lib g kind out in key load} {
    set edge [expr {[string match *rise* $kind] ? "rise" : "fall"}]
    set cs [bench_cases $res $g $out $in $edge $key]
    set t [vlib::table $lib [lindex [vlib::groups $g $kind] 0]]
    list [tcl::mathfunc::max {*}[lmap c $cs { lindex $c 0 }]] [tcl::mathfunc::max {*}[lmap c $cs { vlib::lookup $t [lindex $c 1] $load }]]
}
# The output pin group of OUT in a vlib-loaded Liberty.
proc out_pin {lib out} { dict get [vcheck::outputs $lib] $out }
# Does the cell use worst-side-state tables (its function's `side_states`)?
proc worst_cell {func} { expr {[dict exists $func side_states] && [dict get $func side_states] eq "worst"} }

# The re-simulated arc of the bench results RES and the Liberty group it is compared with on the
# input edge D (default: the one that makes the rising output): {name when out in m sense}, NAME
# as the check's rows give it, M that tuned input edge ({cx slew outs}), SENSE the group's.
proc resim_of {lib res {d ""}} {
    assert {[dict exists $res resim]} "no re-simulated arc in the bench results"
    set rs [dict get $res resim]
    set ro [dict get $rs out]; set ri [dict get $rs in]
    if {$d eq ""} {
        foreach d {rise fall} { if {[dict get $rs edges $d outs $ro dir] eq "rise"} break }
    }
    set g [vcheck::resim_group_of $lib $res $d]
    assert {$g ne ""} "no Liberty group for the re-simulated arc"
    set when [vlib::attr $g when]
    list [vcheck::group_name [out_pin $lib $ro] $ro $g] $when $ro $ri [dict get $rs edges $d] [vlib::attr $g timing_sense]
}

# Of the worst-state timing groups (no `when`, several bench states) and their delay tables, the one
# whose bench states differ most: {out in sense kind k name}, K the fastest state's delay over
# the slowest's.
proc min_for_max {res lib} {
    set best {}
    foreach {o p} [vcheck::outputs $lib] {
        foreach g [vlib::groups $p timing] {
            if {[vlib::attr $g when] ne ""} continue
            set i [vlib::attr $g related_pin]
            foreach kind {cell_rise cell_fall} {
                set ds [lmap c [bench_cases $res $g $o $i [string range $kind 5 end] delay] { lindex $c 0 }]
                if {[llength $ds] < 2} continue
                set k [expr {[tcl::mathfunc::min {*}$ds] / [tcl::mathfunc::max {*}$ds]}]
                if {$best eq "" || $k < [lindex $best 4]} {
                    set best [list $o $i [vlib::attr $g timing_sense] $kind $k [vcheck::group_name $p $o $g]]
                }
            }
        }
    }
    assert {$best ne ""} "no worst-state timing group"
    return $best
}

# The first TYPE (timing|internal_power) group of output OUT for input IN in a vlib-loaded Liberty.
proc lib_group {lib out in type} {
    foreach p [vlib::groups [dict get $lib cell] pin] {
        if {[lindex $p 2] ne $out} continue
        foreach g [vlib::groups $p $type] { if {[vlib::attr $g related_pin] eq $in} { return $g } }
    }
    error "no $type group $in->$out"
}

foreach cell $cells {
  set func [dict get [apply {{cell} { set cell_func {}; source [file join [utfa_cellsrc $cell] $cell.func.tcl]; set cell_func }} $cell] $cell]
  set out0 [lindex [dict get $func outputs] 0]; set in0 [lindex [dict get $func inputs] 0]
  foreach corner [spec ci_corners] {
    set libf [file join $::utfa::build lib utfa__[spec corners $corner liberty].lib]
    set committed [file join $::utfa::root lib utfa__[spec corners $corner liberty].lib]
    set ds [file join [utfa_cellsrc $cell] $cell.datasheet.md]

    test $corner-real-liberty-and-datasheet-pass/$cell {
        foreach args [list [list -lib $libf -datasheet $ds] [list -lib $committed]] {
            if {[catch {exec $tcl $bench $cell -corner $corner -nosim {*}$args 2>@1} out]} {
                error "gate 8 fails on $args: [join [lsearch -all -inline -glob [split $out \n] FAIL*] {; }]"
            }
        }
    }

    set text [utfa_read $libf]
    set res [bench_results $cell $corner]
    set lib [vlib::load $libf $cell]
    set load [dict get $res meta load]

    test $corner-unchanged-copy-passes/$cell {
        lassign [run_copy $cell $corner identity $text] rc out
        row_is $out "cell_rise $in0->$out0" ok
    }

    # factor of 2, each entry type, both ways
    test $corner-factor-2-fails/$cell {
        foreach k {0.5 2.0} {
            foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                must_catch $cell $corner $kind-x$k [edit $text [arc $text $cell $out0 $in0] [list map_table $kind [list scale $k]]] "$kind $in0->$out0"
            }
            foreach kind {rise_power fall_power} {
                must_catch $cell $corner $kind-x$k [edit $text [arc $text $cell $out0 $in0 internal_power] [list map_table $kind [list scale $k]]] "$kind $in0->$out0"
            }
            set lg [group $text [cellspan $text $cell] {leakage_power\s*\(\s*\)} {when}]
            set v [regexp -inline {value\s*:\s*([-0-9.eE+]+)} [string range $text {*}$lg]]
            set when [lindex [regexp -inline {when\s*:\s*"([^"]*)"} [string range $text {*}$lg]] 1]
            must_catch $cell $corner leak-x$k [edit $text $lg [list set_value [expr {[lindex $v 1] * $k}]]] "leakage_power when $when"
            set p [pin $text $cell $in0]
            set c [lindex [regexp -inline {\mcapacitance\s*:\s*([-0-9.eE+]+)} [string range $text {*}$p]] 1]
            must_catch $cell $corner cap-x$k [edit $text $p [list set_cap capacitance [expr {$c * $k}]]] "capacitance $in0"
        }
    }

    # swapped rise/fall: the timing kind and internal power of the first arc whose Liberty
    # rise and fall differ most (the test checks that they differ enough to matter)
    test $corner-swapped-rise-fall-fails/$cell {
        set best {}; set bd 0
        foreach {o pg} [join [lmap p [vlib::groups [dict get $lib cell] pin] { if {[vlib::attr $p direction] eq "output"} { list [lindex $p 2] $p } else continue }]] {
            foreach tg [vlib::groups $pg timing] {
                foreach pair {{cell_rise cell_fall} {rise_transition fall_transition}} {
                    lassign [lmap k $pair { vlib::lookup [vlib::table $lib [lindex [vlib::groups $tg $k] 0]] [spec datasheet_point input_slew] $load }] r f
                    set d [expr {abs($r - $f) / max($r, $f)}]
                    if {$d > $bd} { set bd $d; set best [list $o [vlib::attr $tg related_pin] [vlib::attr $tg when] $pair [vlib::attr $tg timing_sense] [vcheck::group_name $pg $o $tg]] }
                }
            }
        }
        lassign $best o i w pair sense name
        assert {$bd > 2 * [dict get $tol delay]} "rise and fall differ by only [format %.0f [expr {$bd * 100}]] %"
        must_catch $cell $corner swap-$pair [edit $text [arc $text $cell $o $i timing $w $sense] [list swap2 {*}$pair]] "[lindex $pair 0] $name"
        must_catch $cell $corner swap-power [edit $text [arc $text $cell $out0 $in0 internal_power] [list swap2 rise_power fall_power]] "rise_power $in0->$out0"
    }

    # swapped unateness: timing_sense flipped; and the states of a non-unate arc swapped
    # (which input edge makes which output edge); on a worst-state cell, the negative group of a
    # non-unate arc labeled positive (one sense twice, the other undescribed)
    test $corner-swapped-sense-fails/$cell {
        set tg [arc $text $cell $out0 $in0]
        set s [lindex [regexp -inline {timing_sense\s*:\s*"?(\w+)"?} [string range $text {*}$tg]] 1]
        set flip [dict get {positive_unate negative_unate negative_unate positive_unate} $s]
        must_catch $cell $corner sense [edit $text $tg [list set_attr timing_sense $s $flip]] "timing_sense $in0->$out0"
        if {[worst_cell $func]} {
            set pair {}
            foreach {o p} [vcheck::outputs $lib] {
                foreach i [dict get $func inputs] {
                    if {$pair eq "" && [lsort [vcheck::plain_senses $p $i]] eq {negative_unate positive_unate}} { set pair [list $o $i] }
                }
            }
            assert {$pair ne ""} "no non-unate arc with a group of each sense"
            lassign $pair o i
            must_catch $cell $corner sense-twice [edit $text [arc $text $cell $o $i timing "" negative_unate] \
                [list set_attr timing_sense negative_unate positive_unate]] "timing_sense $i->$o positive_unate"
        } else {
            # the first arc with a positive and a negative when-group: their `when`s exchanged
            set pair {}
            foreach p [vlib::groups [dict get $lib cell] pin] {
                set by [dict create]
                foreach g [vlib::groups $p timing] {
                    if {[vlib::attr $g when] ne ""} { dict set by [vlib::attr $g related_pin] [vlib::attr $g timing_sense] [vlib::attr $g when] }
                }
                dict for {i s} $by {
                    if {$pair eq "" && [dict exists $s positive_unate] && [dict exists $s negative_unate]} {
                        set pair [list [lindex $p 2] $i [dict get $s positive_unate] [dict get $s negative_unate]]
                    }
                }
            }
            assert {$pair ne ""} "no non-unate arc with when-groups to swap"
            lassign $pair o i wp wn
            set t2 [edit $text [arc $text $cell $o $i timing $wp] [list set_attr when $wp "@@W@@"]]
            set t2 [edit $t2 [arc $t2 $cell $o $i timing $wn] [list set_attr when $wn $wp]]
            set t2 [string map [list "@@W@@" $wn] $t2]
            must_catch $cell $corner when-swap $t2 "timing_sense $i->$o when $wn"
        }
    }

    # min-for-max: the largest leakage state given the smallest's value; the slower state of a
    # non-unate arc given the faster state's table
    test $corner-min-for-max-fails/$cell {
        set lk [lmap g [vlib::groups [dict get $lib cell] leakage_power] { list [vlib::attr $g when] [vlib::attr $g value] }]
        set lk [lsort -real -index 1 $lk]
        lassign [lindex $lk end] wmax vmax; lassign [lindex $lk 0] wmin vmin
        assert {$vmax > (1 + 2 * [dict get $tol leak]) * $vmin} "leakage states too close to test"
        set lg [group $text [cellspan $text $cell] {leakage_power\s*\(\s*\)} [list "when\\s*:\\s*\"[string map {! \\! & \\&} $wmax]\""]]
        must_catch $cell $corner leak-min [edit $text $lg [list set_value $vmin]] "leakage_power when $wmax"
        if {[worst_cell $func]} {
            # a worst-state table given the fastest state's delay (the bench's fastest over slowest,
            # on the group and edge where the states differ most): the worst-state row must fail
            lassign [min_for_max $res $lib] o i sense kind k name
            assert {$k < 1 / (1 + 2 * [dict get $tol delay])} "states of $i->$o too close to test"
            must_catch $cell $corner worst-min [edit $text [arc $text $cell $o $i timing "" $sense] [list map_table $kind [list scale $k]]] "worst state $kind $name"
        } else {
            # of the arcs with several when-groups and their two delay tables, the one whose states differ
            # most: give the slower state the faster's delay
            set best {}; set ratio 0
            foreach kind {cell_rise cell_fall} {
                foreach p [vlib::groups [dict get $lib cell] pin] {
                    set byin [dict create]
                    foreach g [vlib::groups $p timing] {
                        if {[vlib::attr $g when] eq ""} continue
                        set v [vlib::lookup [vlib::table $lib [lindex [vlib::groups $g $kind] 0]] [spec datasheet_point input_slew] $load]
                        dict lappend byin [vlib::attr $g related_pin] [list [vlib::attr $g when] $v]
                    }
                    dict for {i gs} $byin {
                        if {[llength $gs] < 2} continue
                        set gs [lsort -real -index 1 $gs]
                        lassign [lindex $gs 0] wf vf; lassign [lindex $gs end] ws vs
                        if {$vs / $vf > $ratio} { set ratio [expr {$vs / $vf}]; set best [list [lindex $p 2] $i $ws [expr {$vf / $vs}] $kind] }
                    }
                }
            }
            assert {$best ne ""} "no arc with several when-groups"
            lassign $best o i ws k kind
            assert {$ratio > 1 + 2 * [dict get $tol delay]} "states of $i->$o too close to test"
            must_catch $cell $corner when-min [edit $text [arc $text $cell $o $i timing $ws] [list map_table $kind [list scale $k]]] "$kind $i->$o when $ws"
        }
    }

    # each tolerance: the Liberty entry set to bench x (1 +- (tol -+ 1 %)); rows must follow
    test $corner-tolerance-limits/$cell {
        set slewdp [spec datasheet_point input_slew]
        foreach {kind key type inst} {cell_rise delay timing d rise_power energy internal_power d} {
            set edge [expr {[string match *rise* $kind] ? "rise" : "fall"}]
            set g [lib_group $lib $out0 $in0 $type]
            lassign [check_pair $res $lib $g $kind $out0 $in0 $key $load] bv lv
            set tl [dict get $tol $key]
            set tl [expr {max($tl, [dict get $tol_abs $key] / abs($bv))}]
            assert {$tl < 0.5} "$kind $in0->$out0: the floor is [format %.0f [expr {$tl * 100}]] % of the figure"
            foreach f [list [expr {1 + $tl - 0.01}] [expr {1 - $tl + 0.01}]] st {ok ok} {
                lassign [run_copy $cell $corner $kind-in-$f [edit $text [arc $text $cell $out0 $in0 $type] [list map_table $kind [list scale [expr {$f * $bv / $lv}]]]]] rc out
                row_is $out "$kind $in0->$out0" $st
            }
            foreach f [list [expr {1 + $tl + 0.01}] [expr {1 - $tl - 0.01}]] {
                must_catch $cell $corner $kind-out-$f [edit $text [arc $text $cell $out0 $in0 $type] [list map_table $kind [list scale [expr {$f * $bv / $lv}]]]] "$kind $in0->$out0"
            }
        }
        # the worst-state row (no state slower than the table by more than delay_rel): the table
        # scaled so that the state nearest the limit is just inside / just past it
        if {[worst_cell $func]} {
            set g [lib_group $lib $out0 $in0 timing]
            set name [vcheck::group_name [out_pin $lib $out0] $out0 $g]
            set t [vlib::table $lib [lindex [vlib::groups $g cell_rise] 0]]
            set q [tcl::mathfunc::min {*}[lmap c [bench_cases $res $g $out0 $in0 rise delay] { expr {[vlib::lookup $t [lindex $c 1] $load] / [lindex $c 0]} }]]
            set sp [arc $text $cell $out0 $in0 timing "" [vlib::attr $g timing_sense]]
            set tl [dict get $tol delay]
            foreach f [list [expr {1 - $tl + 0.01}] [expr {1 - $tl - 0.01}]] st {ok FAIL} {
                lassign [run_copy $cell $corner worst-$f [edit $text $sp [list map_table cell_rise [list scale [expr {$f / $q}]]]]] rc out
                row_is $out "worst state cell_rise $name" $st
            }
        }
        # the re-simulated arc (the bench's driver tuned to the datasheet slew): arc_resim_rel, the
        # Liberty group it is compared with scaled so that its value at the measured slew is bench x f
        lassign [resim_of $lib $res] name when ro ri m sense
        set bv [dict get $m outs $ro delay]
        set g [vcheck::resim_group_of $lib $res]
        set lv [vlib::lookup [vlib::table $lib [lindex [vlib::groups $g cell_rise] 0]] [dict get $m slew] $load]
        assert {[dict get $tol resim] * $bv > [spec tolerances arc_resim_abs_ns]} "the 2 ps floor governs here: test it instead"
        set r [dict get $tol resim]
        set sp [arc $text $cell $ro $ri timing $when $sense]
        foreach f [list [expr {1 + $r - 0.001}] [expr {1 - $r + 0.001}]] {
            lassign [run_copy $cell $corner resim-in-$f [edit $text $sp [list map_table cell_rise [list scale [expr {$f * $bv / $lv}]]]]] rc out
            row_is $out "resim (active driver) cell_rise $name" ok
        }
        foreach f [list [expr {1 + $r + 0.001}] [expr {1 - $r - 0.001}]] {
            must_catch $cell $corner resim-out-$f [edit $text $sp [list map_table cell_rise [list scale [expr {$f * $bv / $lv}]]]] "resim (active driver) cell_rise $name"
        }
        # leakage of one state: leak_rel
        set b [lindex [dict get $res leak] 0]
        set when [join [lmap {p v} [dict get $b state] { expr {$v ? $p : "!$p"} }] &]
        set lg [group $text [cellspan $text $cell] {leakage_power\s*\(\s*\)} [list "when\\s*:\\s*\"[string map {! \\! & \\&} $when]\""]]
        set l [dict get $tol leak]
        foreach f [list [expr {1 + $l - 0.01}] [expr {1 - $l + 0.01}]] {
            lassign [run_copy $cell $corner leak-in-$f [edit $text $lg [list set_value [expr {$f * [dict get $b power]}]]]] rc out
            row_is $out "leakage_power when $when" ok
        }
        foreach f [list [expr {1 + $l + 0.01}] [expr {1 - $l - 0.01}]] {
            must_catch $cell $corner leak-out-$f [edit $text $lg [list set_value [expr {$f * [dict get $b power]}]]] "leakage_power when $when"
        }
        # input capacitance: 0.9 x state average .. 1.1 x largest state
        set cs [lmap e [dict get $res edges] { if {[dict get $e input] eq $in0} { dict get $e cin } else continue }]
        set lo [expr {0.9 * [tcl::mathop::+ {*}$cs] / [llength $cs]}]; set hi [expr {1.1 * [tcl::mathfunc::max {*}$cs]}]
        set p [pin $text $cell $in0]
        foreach v [list [expr {$lo * 1.01}] [expr {$hi * 0.99}]] {
            lassign [run_copy $cell $corner cap-in-$v [edit $text $p [list set_cap capacitance $v]]] rc out
            row_is $out "capacitance $in0" ok
        }
        foreach v [list [expr {$lo * 0.99}] [expr {$hi * 1.01}]] {
            must_catch $cell $corner cap-out-$v [edit $text $p [list set_cap capacitance $v]] "capacitance $in0"
        }
    }

    # the re-simulated arc catches the four planted mistakes on its own Liberty group: delay
    # halved, rise and fall swapped, sense swapped, and min for max (the faster state's figure)
    test $corner-resim-catches-planted-mistakes/$cell {
        lassign [resim_of $lib $res] name when ro ri m sense
        set sp [arc $text $cell $ro $ri timing $when $sense]
        set tag "resim (active driver)"
        must_catch $cell $corner resim-half [edit $text $sp [list map_table cell_rise [list scale 0.5]]] "$tag cell_rise $name"
        # rise and fall exchanged: caught on the kind whose rise and fall differ most in the group
        # (the transitions where they are compared in the delay's state: a `when` group's, or with
        # no largest-transition run)
        set g [vcheck::resim_group_of $lib $res]
        set best ""; set bd 0
        set pairs {{cell_rise cell_fall}}
        if {$when ne "" || ![llength [dict keys [dict get $res resim runs] *_trans]]} { lappend pairs {rise_transition fall_transition} }
        foreach pair $pairs {
            lassign [lmap k $pair { vlib::lookup [vlib::table $lib [lindex [vlib::groups $g $k] 0]] [dict get $m slew] $load }] r f
            set diff [expr {abs($r - $f) / max($r, $f)}]
            if {$diff > $bd} { set bd $diff; set best $pair }
        }
        assert {$bd > 2 * [dict get $tol resim]} "rise and fall of the re-simulated group differ by only [format %.1f [expr {$bd * 100}]] %"
        must_catch $cell $corner resim-swap [edit $text $sp [list swap2 {*}$best]] "$tag [lindex $best 0] $name"
        # the sense flipped (a worst-state group's name then carries the other sense)
        set s [lindex [regexp -inline {timing_sense\s*:\s*"?(\w+)"?} [string range $text {*}$sp]] 1]
        set flip [dict get {positive_unate negative_unate negative_unate positive_unate} $s]
        must_catch $cell $corner resim-sense [edit $text $sp [list set_attr timing_sense $s $flip]] \
            "$tag timing_sense $ri->$ro[expr {$when eq "" ? "" : " when $when"}]"
        # min for max: the group a delay table of the arc is compared with given the delay of the
        # fastest state (the table, rise or fall, where the states differ most): the fastest other
        # when-group's, or a worst-state group's fastest bench state's
        set best {}
        foreach kind {cell_rise cell_fall} {
            foreach d {rise fall} { if {[dict get $res resim edges $d outs $ro dir] eq [string range $kind 5 end]} break }
            lassign [resim_of $lib $res $d] kname kwhen - - - ksense
            set kg [vcheck::resim_group_of $lib $res $d]
            set own [vlib::lookup [vlib::table $lib [lindex [vlib::groups $kg $kind] 0]] [spec datasheet_point input_slew] $load]
            if {$kwhen eq ""} {
                set vs [lmap c [bench_cases $res $kg $ro $ri [string range $kind 5 end] delay] { lindex $c 0 }]
                set k [expr {[tcl::mathfunc::min {*}$vs] / [tcl::mathfunc::max {*}$vs]}]
            } else {
                set vs [lmap g [vlib::groups [out_pin $lib $ro] timing] {
                    if {[vlib::attr $g related_pin] ne $ri} continue
                    vlib::lookup [vlib::table $lib [lindex [vlib::groups $g $kind] 0]] [spec datasheet_point input_slew] $load }]
                set k [expr {[tcl::mathfunc::min {*}$vs] / $own}]
            }
            assert {[llength $vs] > 1} "the re-simulated arc has one state: no min-for-max to plant"
            if {$best eq "" || $k < [lindex $best 1]} { set best [list $kind $k $kname $kwhen $ksense] }
        }
        lassign $best kind k kname kwhen ksense
        assert {$k < 1 - 2 * [dict get $tol resim]} "the re-simulated state is within [format %.1f [expr {(1 - $k) * 100}]] % of the fastest"
        must_catch $cell $corner resim-min [edit $text [arc $text $cell $ro $ri timing $kwhen $ksense] [list map_table $kind [list scale $k]]] "$tag $kind $kname"
    }

    # missing input is a failure naming the file, never a pass or a skip: a Liberty without the
    # cell is bad input; one whose internal_power group lacks its rise_power table fails that row
    test $corner-liberty-without-cell-or-table/$cell {
        set sp [cellspan $text $cell]
        set f [utfa_write [file join [scratch $cell-$corner-nocell] damaged.lib] [string replace $text {*}$sp]]
        bad_input "utfa: $f: no cell $cell in Liberty" $cell -corner $corner -nosim -lib $f
        lassign [run_copy $cell $corner norisepower [edit $text [arc $text $cell $out0 $in0 internal_power] [list drop_table rise_power]]] rc out
        assert {$rc != 0} "a Liberty without a rise_power table passed the gate"
        row_is $out "rise_power $in0->$out0" FAIL
        set line [lsearch -inline -glob [split $out \n] "FAIL  rise_power $in0->$out0 *"]
        assert {[regexp {\mmissing +- +no rise_power table$} $line]} "row: $line"
    }

    # the datasheet from a Liberty whose internal_power group lacks its rise_power table: the
    # generator stops naming the group and writes no datasheet (it once left the row out)
    test $corner-datasheet-needs-every-table/$cell {
        set d [scratch $cell-$corner-ds-notable]
        set f [utfa_write [file join $d damaged.lib] [edit $text [arc $text $cell $out0 $in0 internal_power] [list drop_table rise_power]]]
        set out [must_fail $tcl [file join $::utfa::root verify datasheet.tcl] $cell -lib-$corner $f -o [file join $d ds.md]]
        assert {[string match "*$out0's internal_power group related to $in0 has no rise_power table*" $out]} $out
        assert {![file exists [file join $d ds.md]]} "a datasheet was written"
    }

    # the datasheet: a figure doubled in a copy must fail the bench check
    test $corner-damaged-datasheet-fails/$cell {
        set d [scratch $cell-$corner-datasheet]
        set t [utfa_read $ds]
        assert {[regexp -line -indices {^\| delay \S+ rise \| ps \| ([0-9.]+) } $t -> vi]} "no delay row in $ds"
        set col [lsearch [lmap x [split [lindex [regexp -line -inline {^\| figure .*$} $t] 0] |] {string trim $x}] $corner]
        set row [lindex [regexp -line -inline {^\| delay \S+ rise \|.*$} $t] 0]
        set cells_ [split $row |]
        set v [string trim [lindex $cells_ $col]]
        lset cells_ $col " [format %.1f [expr {2 * $v}]] "
        set t [string map [list $row [join $cells_ |]] $t]
        utfa_write [file join $d ds.md] $t
        set out [must_fail $tcl $bench $cell -corner $corner -nosim -lib $libf -datasheet [file join $d ds.md]]
        row_is $out "datasheet [string trim [lindex $cells_ 1]]" FAIL
    }
  }

  # The bench results the check reads (-nosim): missing, garbled, or of another corner is bad input
  # naming the file. A gate's own limits: on the first cell of the list.
  if {[test_once]} {
    test bench-results-missing-or-garbled/$cell {
        set rc0 [lindex [spec ci_corners] 0]
        set oc [lindex [spec ci_corners] 1]
        set d [scratch $cell-results]
        set rf [file join $d results.tcl]
        set bargs [list $cell -corner $rc0 -nosim -out $d -lib [file join $::utfa::build lib utfa__[spec corners $rc0 liberty].lib]]
        bad_input "utfa: $rf: no bench results (run without -nosim first)" {*}$bargs
        utfa_write $rf "set bench \{meta \{corner $rc0\n"
        bad_input "utfa: $rf: bench results do not read: missing close-brace" {*}$bargs
        utfa_write $rf "set bench nothing\n"
        bad_input "utfa: $rf: bench results: `bench` is not a results dict" {*}$bargs
        set rres [bench_results $cell $rc0]
        utfa_write $rf "set bench [list [dict remove $rres leak]]\n"
        bad_input "utfa: $rf: bench results have no leak" {*}$bargs
        utfa_write $rf "set bench [list [dict replace $rres edges {}]]\n"
        bad_input "utfa: $rf: bench results have no edges or no leakage" {*}$bargs
        assert {$oc ne ""} "one CI corner: no other corner's results to plant"
        file copy -force [file join $::utfa::build bench $cell $oc results.tcl] $rf
        bad_input "utfa: $rf: bench results have corner '$oc', not $rc0" {*}$bargs
        # the same file in its place passes
        file copy -force [file join $::utfa::build bench $cell $rc0 results.tcl] $rf
        must_pass $tcl $bench {*}$bargs
    }
  }

  test datasheet-is-regenerated/$cell {
    set d [scratch $cell-datasheet-regen]
    must_pass $tcl [file join $::utfa::root verify datasheet.tcl] $cell -o [file join $d $cell.datasheet.md]
    set committed [file join [utfa_cellsrc $cell] $cell.datasheet.md]
    assert {[file exists $committed]} "no committed $committed: run make verify-update"
    assert {[utfa_read $committed] eq [utfa_read [file join $d $cell.datasheet.md]]} \
        "$committed differs from the regenerated datasheet: run make verify-update"
  }
}

done_tests
