# The block (gate 11; spec `block name`): netlists against the model, row audit with a planted
# wrong-pair cell, route gate limits, zero DRT violations, first-iteration pin figures, STA at its
# slack and limit edges, DRC and LVS of the merged GDS with planted faults, every gate on a removed
# or garbled input, the bench record, and a report that carries the measured figures. A planted
# case counts as caught only by the gate's own FAIL line and reason (assert_fail). Reads
# build/block/ (made by make).
# shard: 8 (tests/run.tcl runs this file as 8 processes side by side, lib.tcl test_mine)
source [file join [file dirname [info script]] lib.tcl]
source [file join $::utfa::root flow blocklib.tcl]
source [file join $::utfa::root flow rowaudit.tcl]
source [file join $::utfa::root flow route.tcl]   ;# route_opts, route_gate

set flow [file join $::utfa::root flow]
set utils [spec block utilisations]
proc rec {n u f} {
    set p [file join [blk_dir $n $u] $f]
    if {![file exists $p]} { error "no $p (run make block)" }
    return [utfa_read $p]
}

# TEXT with the glob metacharacters quoted, to match itself in `string match`.
proc glob_quote {text} { string map {\\ \\\\ * \\* ? \\? [ \\[ ] \\]} $text }

# A planted case is caught only by the gate's own verdict, never by a crash or a missing tool: OUT,
# the gate's output, holds a line "HEAD: FAIL..." and, among the lines after it, one matching each
# glob of WANT; with ONLY, every line after it matches one of them (the plant failed for that alone).
proc assert_fail {out head want {only 0}} {
    set lines [split [string trimright $out \n] \n]
    set i [lsearch -glob $lines "[glob_quote $head]: FAIL*"]
    if {$i < 0} { error "no line '$head: FAIL' in: [string range $out end-800 end]" }
    # Tcl's exec adds its own last line for a non-zero exit
    set why [lsearch -all -inline -exact -not [lrange $lines $i+1 end] "child process exited abnormally"]
    foreach w $want {
        if {[lsearch -glob $why $w] < 0} { error "$head failed, but with no line '$w': [join $why { | }]" }
    }
    if {$only} {
        foreach l $why {
            set hit 0
            foreach w $want { if {[string match $w $l]} { set hit 1 } }
            if {!$hit} { error "$head failed also for another reason: $l" }
        }
    }
}

test netlists_are_the_generated_ones {
    set d [scratch gen]
    must_pass tclsh [file join [blk_src] gen.tcl] $d
    foreach n {utfa kit} {
        set f [lindex [blk_netlist $n] 0]
        assert {[utfa_read $f] eq [utfa_read [file join $d [file tail $f]]]} "$f differs from gen.tcl output"
    }
}

test netlists_match_model {
    foreach n {utfa kit} { must_pass tclsh $flow/blocksim.tcl $n -out [scratch sim_$n] }
}

# Instances of a structural netlist: name -> {master connections}.
proc instances {file} {
    set t [utfa_read $file]
    set r [dict create]
    foreach {- m n pins} [regexp -all -inline {\n\s*(\S+) (u_\S+) \(([^;]*)\);} $t] { dict set r $n [list $m $pins] }
    return $r
}
# Nets of a connection list ".P(net), ...".
proc nets {pins} { lsort [lmap {- n} [regexp -all -inline {\.\w+\(([^)]*)\)} $pins] { set n }] }
# The first instance of a Utfa cell in the Utfa netlist: {name master}.
proc first_utfa_inst {} {
    dict for {n mp} [instances [lindex [blk_netlist utfa] 0]] {
        if {[lindex $mp 0] in [utfa_cells]} { return [list $n [lindex $mp 0]] }
    }
    error "no Utfa cell in the Utfa netlist"
}

# Same instances and wiring, apart from the adders: a Utfa adder is the kit adder of the same name
# on the same pins, or kit adders named NAME_* that together reach exactly its nets (their own
# nets reach no other instance).
test netlists_differ_only_in_the_adders_and_use_every_cell {
    set u [instances [lindex [blk_netlist utfa] 0]]; set k [instances [lindex [blk_netlist kit] 0]]
    set used {}; set seen {}
    dict for {n mp} $u {
        lassign $mp mu pu
        if {$mu ni [utfa_cells]} {
            assert {[dict exists $k $n] && [dict get $k $n] eq $mp} "$n ($mu) is not the same kit cell in both netlists"
            lappend seen $n; continue
        }
        lappend used $mu
        if {[dict exists $k $n]} {
            lassign [dict get $k $n] mk pk
            assert {$pu eq $pk && [string match sky130_fd_sc_hd__* $mk]} "$n: $mu in one netlist, $mk $pk in the other"
            lappend seen $n; continue
        }
        set parts [lsearch -all -inline -glob [dict keys $k] ${n}_*]
        assert {[llength $parts] >= 2} "$n ($mu) has no kit counterpart"
        set outer {}; set inner {}
        foreach p $parts {
            lassign [dict get $k $p] mk pk
            assert {[string match sky130_fd_sc_hd__* $mk]} "$p is $mk"
            foreach x [nets $pk] { if {$x in [nets $pu]} { lappend outer $x } else { lappend inner $x } }
            lappend seen $p
        }
        assert {[lsort -unique $outer] eq [lsort -unique [nets $pu]]} "$n: the kit adders reach [lsort -unique $outer], not [nets $pu]"
        dict for {q mp2} $k {
            if {$q in $parts} continue
            foreach x [nets [lindex $mp2 1]] { assert {$x ni $inner} "$n's inner net $x reaches $q" }
        }
    }
    assert {[lsort $seen] eq [lsort [dict keys $k]]} "the kit netlist has other instances"
    foreach c [utfa_cells] { assert {$c in $used} "the Utfa netlist does not use $c" }
}

test netlist_fault_fails_the_model_check {
    set d [scratch simbad]
    foreach n {utfa kit} {
        set v [utfa_read [lindex [blk_netlist $n] 0]]
        set k [regsub {(u_pp_0_1 \(\.A\()a\[0\]} $v {\1a[1]} v]
        assert {$k == 1} "could not plant the fault"
        utfa_write $d/bad_$n.v $v
        set out [must_fail tclsh $flow/blocksim.tcl $n -verilog $d/bad_$n.v -out $d/$n]
        assert_fail $out "blocksim: $n" {{* cycles differ from the model}}
    }
}

test model_check_wants_2000_cycles_resets_and_wraps {
    set d [scratch simshort]
    # one cycle short of the floor fails
    set out [must_fail tclsh $flow/blocksim.tcl kit -cycles 1999 -out $d/short]
    assert_fail $out "blocksim: kit" {{only 1999 cycles checked*}} 1
    set tb [utfa_read [file join [blk_src] [blk_name]_tb.v]]
    # a bench that never resets after the start, and one whose operands never wrap the accumulator
    set cases [dict create \
        noreset [list {rst = (i < 2) || (($random(seed) & 127) == 0);} {rst = (i < 2);} "no reset*"] \
        nowrap [list {a = $random(seed); b = $random(seed);} {a = $random(seed) & 1; b = $random(seed) & 1;} "*never wrapped*"]]
    dict for {c x} $cases {
        lassign $x from to why
        set t [string map [list $from $to] $tb]
        set t [string map [list {a = 8'hff; b = 8'hff;} {a = 0; b = 0;}] $t]
        assert {$t ne $tb} "case $c changed nothing"
        utfa_write $d/$c.v $t
        set out [must_fail tclsh $flow/blocksim.tcl kit -tb $d/$c.v -out $d/$c]
        assert_fail $out "blocksim: kit" [list $why] 1
    }
}

test rowaudit_passes_routed_blocks {
    foreach u $utils {
        foreach f {placed.def final.def} { must_pass tclsh $flow/rowaudit.tcl -def [file join [blk_dir utfa $u] $f] }
    }
}

# A DEF whose ROW lines are gone: no row to judge a cell by, a fault, never a pass.
test rowaudit_fails_without_rows {
    set d [scratch rowaudit_norows]
    set t [utfa_read [file join [blk_dir utfa [lindex $utils 0]] placed.def]]
    set k [regsub -all -line {^ROW .*$\n} $t {} t]
    assert {$k > 0 && ![regexp -line {^ROW } $t]} "no ROW lines to remove"
    utfa_write $d/norows.def $t
    set out [must_fail tclsh $::flow/rowaudit.tcl -def $d/norows.def]
    assert_fail $out rowaudit [list "$d/norows.def: no ROW statements"] 1
}

test rowaudit_on_odb_with_a_moved_cell {
    set d [scratch rowaudit_odb]
    set u [lindex $::utils end]
    file copy [file join [blk_dir utfa $u] final.odb] $d/ok.odb
    must_pass tclsh $::flow/rowaudit.tcl -odb $d/ok.odb
    # the same cell one row (2.72 um) up in an ODB copy: VPWR at its bottom
    set rh [expr {round([spec template row_height] * 1000)}]
    utfa_write $d/move.tcl "read_db $d/ok.odb
set i \[\[ord::get_db_block\] findInst [lindex [first_utfa_inst] 0]\]
lassign \[\$i getLocation\] x y
\$i setLocation \$x \[expr {\$y + $rh}\]
write_db $d/bad.odb\n"
    exec openroad -no_init -exit $d/move.tcl < /dev/null >& $d/move.log
    set out [must_fail tclsh $::flow/rowaudit.tcl -odb $d/bad.odb]
    assert_fail $out rowaudit [list "[lindex [first_utfa_inst] 0] *bottom rail is VPWR*"]
}

# Move instance INST of DEF text to y (DEF units), adding a utfa_dh row at y if there is none.
proc move_inst {text inst y} {
    regexp "\n\\s*- $inst \\S+ \\+ PLACED \\( (\\d+) (\\d+) \\) (\\S+)" $text -> x y0 o
    regsub "(- $inst \\S+ \\+ PLACED \\( )$x $y0 \\)" $text "\\1$x $y )" text
    if {![regexp "ROW \\S+ utfa_dh \\d+ $y " $text]} {
        regexp {ROW \S+ utfa_dh (\d+) \d+ \S+ (DO \d+ BY 1 STEP \d+ 0 ;)} $text -> rx rest
        regsub {(\nROW )} $text "\nROW ROW_PLANT utfa_dh $rx $y N $rest\\1" text
    }
    return $text
}

test rowaudit_catches_cell_on_vpwr_bottom_pair {
    set d [scratch rowaudit]
    foreach u $utils {
        set text [utfa_read [file join [blk_dir utfa $u] placed.def]]
        lassign [first_utfa_inst] inst master
        regexp "\n\\s*- $inst $master \\+ PLACED \\( \\d+ (\\d+) \\)" $text -> y
        set ys [lsort -integer [lmap {- v} [regexp -all -inline {ROW \S+ utfa_dh \d+ (\d+)} $text] {set v}]]
        # an inner pair other than the cell's own, so one row up and down stay inside the core
        set other [lindex [lsearch -all -inline -not -exact [lrange $ys 1 end-1] $y] 0]
        assert {$other ne ""} "no second inner utfa_dh row in $u"
        set rh [expr {round([spec template row_height] * 1000)}]
        # at the limit: another VGND-bottom pair passes
        utfa_write $d/ok_$u.def [move_inst $text $inst $other]
        must_pass tclsh $flow/rowaudit.tcl -def $d/ok_$u.def
        # one row up or down: VPWR at the bottom, even with a utfa_dh row planted there
        foreach dy [list $rh -$rh] {
            set t [move_inst $text $inst [expr {$other + $dy}]]
            utfa_write $d/bad_$u$dy.def $t
            set out [must_fail tclsh $flow/rowaudit.tcl -def $d/bad_$u$dy.def]
            assert_fail $out rowaudit [list "$inst *bottom rail is VPWR*"]
        }
    }
}

# Damaged copies of a routed log of netlist N, each just past one limit of the route gate: a dict
# case -> {log, the one reason line (a glob) route_gate must give}.
proc route_log_cases {log n} {
    set last [string last "Number of violations = 0." $log]
    assert {$last > 0} "no final zero violation count in the log"
    set c [dict create \
        drt1 [list [string replace $log $last $last+25 "Number of violations = 1."] "detailed-route violations: 1"] \
        noap1 [list [regsub {#stdCellPinNoAp\s*= 0} $log {#stdCellPinNoAp        = 1}] "pin access: #stdCellPinNoAp 1, DRT-0073 x0"] \
        drt73 [list "$log\n\[ERROR DRT-0073\] No access point for u_pp_0_0/A.\n" "pin access: #stdCellPinNoAp 0, DRT-0073 x1"] \
        nodrt [list [regsub -all {DRT-0199} $log {DRT-XXXX}] "detailed-route violations: none"] \
        antenna1 [list [regsub {ANT-0002\] Found 0 net violations} $log {ANT-0002] Found 1 net violations}] "antenna violations after repair: 1 nets"] \
        iter1 [list [regsub {UTFA drt_iter1 \d+} $log {UTFA drt_iter1 none}] "iteration 1 ran but its report was not read: drt_iter1 none"]]
    if {$n eq "utfa"} { dict set c audit1 [list [regsub {UTFA rowaudit 0} $log {UTFA rowaudit 1}] "row audit: 1*"] }
    return $c
}

# route.tcl's verdict (route_gate, the code a route ends with) on copies of a routed log.
test route_gate_limits_on_log_copies {
    set d [scratch routelog]
    set u [lindex $utils 0]
    set run [dict create rc 0 err "" wall_s none inputs {}]
    foreach n {kit utfa} {
        set log [utfa_read [file join [blk_dir $n $u] route.log]]
        utfa_write $d/ok_$n.log $log
        lassign [route_gate $n $u $d/ok_$n.log $d/ok_$n $run] ok text
        assert {$ok && [string match "route $n $u: pass *" $text]} "$n: the routed log itself: $text"
        dict for {k x} [route_log_cases $log $n] {
            lassign $x t why
            assert {$t ne $log} "case $k changed nothing"
            utfa_write $d/${n}_$k.log $t
            lassign [route_gate $n $u $d/${n}_$k.log $d/${n}_$k $run] ok text
            assert {!$ok} "$n $k passed: $text"
            assert_fail $text "route $n $u" [list $why] 1
        }
    }
}

# The options as route.tcl resolves them (route_opts), in a child tclsh: bad input exits there.
test route_takes_other_densities_only_as_a_sweep {
    set d [scratch sweepopt]
    utfa_write $d/opts.tcl "source [list [file join $::flow route.tcl]]\nputs \[route_opts \$argv\]\n"
    set other [expr {[lindex $utils end] + 2}]
    set out [must_fail tclsh $d/opts.tcl kit $other -out $d/a]
    assert {[string match "*UTIL must be one of*" $out]} $out
    set o [lindex [must_pass tclsh $d/opts.tcl kit $other -sweep 1 -out $d/b] end]
    assert {[dict get $o -out] eq "$d/b" && [dict get $o -sweep] == 1} "resolved options: $o"
    set out [must_fail tclsh $d/opts.tcl kit 100 -sweep 1 -out $d/c]
    assert {[string match "*UTIL must be a whole percentage from 1 to 99*" $out]} $out
}

test zero_drt_violations_and_pin_access {
    foreach n {utfa kit} {
        foreach u $utils {
            set r [rec $n $u route.rec]
            assert {[dict get $r drt_violations] == 0} "$n $u: [dict get $r drt_violations] DRT violations"
            assert {[dict get $r pin_noap] == 0 && [dict get $r drt0073] == 0} "$n $u: pin access $r"
            assert {[string is double -strict [dict get $r grt_overflow]]} "$n $u: no GRT overflow figure"
            assert {[dict get $r drt_iterations] >= 1} "$n $u: no DRT iteration counted"
            assert {[file exists [file join [blk_dir $n $u] route.ok]]}
        }
    }
}

# The figures after iteration 1 are those of its report; a box planted on an adder pin counts,
# one 1 nm beside it does not.
test first_iteration_violations_at_adder_pins {
    set d [scratch drtpins]
    foreach n {utfa kit} {
        foreach u $utils {
            set r [rec $n $u route.rec]; set dir [blk_dir $n $u]
            set rpt [file join $dir drt.rpt-1.rpt]
            # detailed_route writes the report of each iteration it runs, empty when clean
            if {[dict get $r drt_iterations] < 2} {
                assert {[dict get $r drt_iter1] eq "none" && ![file exists $rpt]} "$n $u: no iteration 1, yet $r"
                continue
            }
            assert {[file exists $rpt]} "$n $u: iteration 1 ran, no $rpt"
            set boxes [regexp -all {bbox = } [utfa_read $rpt]]
            assert {[dict get $r drt_iter1] == $boxes} "$n $u: $boxes boxes in the report, [dict get $r drt_iter1] recorded"
            assert {[dict get $r drt_iter1_adder] <= $boxes} "$n $u: more at adder pins than in all"
        }
    }
    set u [lindex $utils end]
    set odb [file join [blk_dir kit $u] final.odb]
    utfa_write $d/shape.tcl "source $::flow/drtpins.tcl\nread_db $odb
set fh \[open $d/shapes w\]; puts \$fh \[drtpins_shapes [list [blk_adders]]\]; close \$fh\n"
    exec openroad -no_init -exit $d/shape.tcl < /dev/null >& $d/shape.log
    set shapes [utfa_read $d/shapes]
    # a shape with nothing within 200 nm of its right edge
    foreach s $shapes {
        lassign $s x0 y0 x1 y1
        set free 1
        foreach o $shapes {
            lassign $o p0 q0 p1 q1
            if {$o ne $s && $p0 <= $x1 + 200 && $p1 >= $x1 && $q0 <= $y1 && $q1 >= $y0} { set free 0; break }
        }
        if {$free} break
    }
    assert {$free} "no adder pin shape with room on its right"
    set um {apply {{v} { format %.3f [expr {$v / 1000.0}] }}}
    # just touching the right edge counts; 1 nm beside it does not
    foreach {case dx expect} {touch 0 1 apart 1 0} {
        set b [list [{*}$um [expr {$x1 + $dx}]] [{*}$um $y0] [{*}$um [expr {$x1 + $dx + 100}]] [{*}$um $y1]]
        utfa_write $d/$case.rpt "violation type: Short\n\tsrcs: net:x net:y\n\tbbox = ( [lindex $b 0], [lindex $b 1] ) - ( [lindex $b 2], [lindex $b 3] ) on Layer met1\n"
        set out [must_pass tclsh $::flow/drtpins.tcl -odb $odb -rpt $d/$case.rpt]
        assert {[string match "drtpins 1 $expect*" $out]} "$case: $out"
    }
}

# A report that is not there, or whose violations do not each come with a box, is never a zero:
# the job refuses it, and so does the proc route.tcl calls inside openroad.
test drtpins_fails_without_its_report {
    set d [scratch drtpins_norpt]
    set odb [file join [blk_dir kit [lindex $utils 0]] final.odb]
    set out [must_fail tclsh $::flow/drtpins.tcl -odb $odb -rpt $d/none.rpt]
    assert {[string match "*$d/none.rpt*" $out] && ![string match "*drtpins 0 0*" $out]} $out
    utfa_write $d/proc.tcl "source [list [file join $::flow drtpins.tcl]]\nread_db [list $odb]
puts \"drtpins \[drtpins [list $d/none.rpt] [list [blk_adders]]\]\"\n"
    set out [must_fail openroad -no_init -exit $d/proc.tcl < /dev/null]
    assert {[string match "*drtpins: missing report $d/none.rpt*" $out] && ![string match "*drtpins 0 0*" $out]} $out
    # a violation whose box line is cut
    utfa_write $d/cut.rpt "violation type: Short\n\tsrcs: net:x net:y\n\tbbox = ( 1.0000, 2.0000 ) - ( 1.1\n"
    set out [must_fail tclsh $::flow/drtpins.tcl -odb $odb -rpt $d/cut.rpt]
    assert {[string match "drtpins: failed:*$d/cut.rpt: 1 violations but 0 boxes read*" $out]} $out
}

test sta_figures_per_corner {
    foreach n {utfa kit} {
        foreach u $utils {
            set s [rec $n $u sta.rec]
            foreach c [spec block signoff_corners] {
                foreach k {setup_slack hold_slack} {
                    assert {[string is double -strict [dict get $s corners $c $k]]} "$n $u $c $k"
                }
            }
            # the slow corner with max RC is slower than tt with nominal RC
            assert {[dict get $s corners ss setup_slack] < [dict get $s corners tt setup_slack]} "$n $u: ss not slower"
            set ct [regexp -all {\*D_NET} [utfa_read [dict get $s corners tt spef]]]
            assert {$ct > 50} "$n $u: tt SPEF has $ct nets"
            assert {[utfa_read [dict get $s corners tt spef]] ne [utfa_read [dict get $s corners ss spef]]} "tt and ss SPEF equal"
            set p [dict get $s power]
            assert {[dict get $p total_mw] > 0 && [dict get $p corner] eq [lindex [spec block signoff_corners] 0]} "$n $u power $p"
        }
    }
}

# Block STA of netlist N at UTIL on a copy of the block SDC in which each line starting with a key
# of LINES (once each) is replaced by its value; the copy and the run's folder are DIR/CASE*.
# Returns {exit-code output sta.rec}.
proc sta_on_sdc {d case n u lines} {
    set t [utfa_read [blk_sdc]]
    dict for {k v} $lines {
        assert {[regsub -all -line "^$k\\M.*$" $t [string map {\\ \\\\ & \\&} $v] t] == 1} "no one line $k in [blk_sdc]"
    }
    utfa_write $d/$case.sdc $t
    set rc [catch {exec -ignorestderr tclsh $::flow/sta.tcl $n $u -sdc $d/$case.sdc -out $d/$case 2>@1} out]
    set r [expr {[file exists $d/$case/sta.rec] ? [utfa_read $d/$case/sta.rec] : ""}]
    list $rc $out $r
}

# The corner of least K (setup or hold) slack in the sta.rec R: {corner slack}.
proc sta_worst {r k} {
    set cs [spec block signoff_corners]
    set vs [lmap c $cs { dict get $r corners $c ${k}_slack }]
    set w [tcl::mathfunc::min {*}$vs]
    list [lindex $cs [lsearch -exact $vs $w]] $w
}

# A slack gate K (setup or hold) of netlist N at UTIL judged at its limit in corner C, from a run
# of sta_on_sdc {RC OUT R}: the pass case passes with that slack in [0, LIM], the fail case fails
# with it in [-LIM, 0) and for that line alone.
proc sta_at_limit {case run n u c k lim} {
    lassign $run rc out r
    set v [dict get $r corners $c ${k}_slack]
    if {$case eq "pass"} {
        assert {!$rc && $v >= 0 && $v <= $lim} "$k at the limit: $c slack $v: $out"
    } else {
        assert {$rc && $v < 0 && $v >= -$lim} "$k past the limit: $c slack $v"
        assert_fail $out "sta $n $u" [list "$c $k slack -*"] 1
    }
}

# The setup gate at its limit: the kit block with the clock period cut by its worst setup slack
# less 10 ps still passes, by that slack plus 10 ps fails in that corner, for that alone.
test sta_gate_at_the_setup_limit {
    set d [scratch stalimit]
    set u [lindex $utils 0]
    lassign [sta_worst [rec kit $u sta.rec] setup] wc worst
    set p [spec block sdc clock_period]
    assert {[regexp -line {^create_clock .*$} [utfa_read [blk_sdc]] line] && [string match "*-period $p *" $line]} "no clock of period $p in [blk_sdc]"
    foreach {case cut} [list pass [expr {$worst - 0.01}] fail [expr {$worst + 0.01}]] {
        set new [string map [list "-period $p " "-period [format %.4f [expr {$p - $cut}]] "] $line]
        sta_at_limit $case [sta_on_sdc $d $case kit $u [dict create create_clock $new]] kit $u $wc setup 0.02
    }
}

# The hold gate at its limit: the utfa block with the hold uncertainty raised by its worst hold
# slack less 1 ps passes with a slack within 2 ps of zero, by that slack plus 1 ps fails in that
# corner, for that alone (the setup uncertainty stays the spec's).
test sta_gate_at_the_hold_limit {
    set d [scratch stahold]
    set u [lindex $utils 0]
    lassign [sta_worst [rec utfa $u sta.rec] hold] wc worst
    set unc [spec block sdc clock_uncertainty]
    set clk "\[get_clocks [spec block sdc clock_port]\]"
    foreach {case add} [list pass [expr {$worst - 0.001}] fail [expr {$worst + 0.001}]] {
        set new "set_clock_uncertainty -setup $unc $clk\nset_clock_uncertainty -hold [format %.4f [expr {$unc + $add}]] $clk"
        sta_at_limit $case [sta_on_sdc $d $case utfa $u [dict create set_clock_uncertainty $new]] utfa $u $wc hold 0.002
    }
}

# The largest value of each limit check per corner, from a run of the utfa block with every limit
# of the SDC 0: a dict kind -> corner -> {pin value}.
proc sta_largest {d u} {
    lassign [sta_on_sdc $d zero utfa $u [dict create set_max_transition "set_max_transition 0 \[current_design\]" \
        set_max_capacitance "set_max_capacitance 0 \[current_design\]" set_max_fanout "set_max_fanout 0 \[current_design\]"]] rc out r
    assert {$rc} "every limit 0 passed: $out"
    set v [dict create]
    foreach c [spec block signoff_corners] {
        foreach k {max_transition max_capacitance max_fanout} {
            set x [dict get $r corners $c limits $k]
            assert {$x ne "none" && [dict get $x limit] == 0} "$c $k at limit 0: $x"
            dict set v $k $c [list [dict get $x pin] [dict get $x value]]
        }
    }
    return $v
}

# Max transition and max capacitance, each one 0.1 ps / 0.1 fF step past the larger of the two
# corners' largest values in an SDC copy: that corner fails on that limit alone while the other,
# under the limit, passes; one step above it both pass.
test sta_limits_one_step_past_in_one_corner {
    set d [scratch stalimits]
    set u [lindex $utils 0]
    set big [sta_largest $d $u]
    set step 0.0001
    foreach k {max_transition max_capacitance} {
        set vals [lmap c [spec block signoff_corners] { lindex [dict get $big $k $c] 1 }]
        set top [tcl::mathfunc::max {*}$vals]
        set fc [lindex [spec block signoff_corners] [lsearch -exact $vals $top]]
        foreach c [spec block signoff_corners] {
            set v [lindex [dict get $big $k $c] 1]
            # the values are read at 0.1 ps / 0.1 fF: two steps apart keep the other corner under
            assert {$c eq $fc || $v < $top - 2 * $step} "$k: corners $vals within two steps: no corner alone past a limit"
        }
        foreach {case lim} [list pass [format %.4f [expr {$top + $step}]] fail [format %.4f [expr {$top - $step}]]] {
            lassign [sta_on_sdc $d ${k}_$case utfa $u [dict create set_$k "set_$k $lim \[current_design\]"]] rc out r
            if {$case eq "pass"} {
                assert {!$rc} "$k at $lim, a step above the largest value $top: $out"
            } else {
                assert_fail $out "sta utfa $u" [list "$fc $k: * over its limit $lim *"] 1
            }
        }
    }
}

# Max fanout one step past: fanout is the same in every corner (OpenSTA counts a load by the first
# corner's Liberty in every scene: a fanout_load planted in the ss Liberty alone changed no count),
# so one step under the largest fanout fails in both corners, on that limit alone; at it both pass.
test sta_fanout_limit_one_step_past {
    set d [scratch stafanout]
    set u [lindex $utils 0]
    set big [sta_largest $d $u]
    set vals [lsort -unique [lmap c [spec block signoff_corners] { lindex [dict get $big max_fanout $c] 1 }]]
    assert {[llength $vals] == 1} "fanout differs between corners: $vals"
    foreach {case lim} [list pass $vals fail [expr {$vals - 1}]] {
        lassign [sta_on_sdc $d fanout_$case utfa $u [dict create set_max_fanout "set_max_fanout $lim \[current_design\]"]] rc out r
        if {$case eq "pass"} {
            assert {!$rc} "max fanout $lim, the largest fanout: $out"
        } else {
            assert_fail $out "sta utfa $u" [lmap c [spec block signoff_corners] { set x "$c max_fanout: * over its limit $lim *" }] 1
        }
    }
}

# STA must not time a cell it has no Liberty for: Liberty copies without one cell fail.
test sta_fails_on_a_master_without_liberty {
    set d [scratch nolib]
    set u [lindex $utils 0]
    set cell [lindex [utfa_cells] 0]
    foreach c [spec block signoff_corners] {
        set t [utfa_read [file join $::utfa::root lib utfa__[spec corners $c liberty].lib]]
        set k [regsub "cell \\(\"?$cell\"?\\)" $t "cell (\"${cell}_gone\")" t]
        assert {$k == 1} "could not rename $cell in the $c Liberty copy"
        utfa_write $d/utfa__[spec corners $c liberty].lib $t
    }
    set out [must_fail tclsh $::flow/sta.tcl utfa $u -libdir $d -out $d/run]
    assert_fail $out "sta utfa $u" [list "no Liberty cell for *$cell*"]
}

test drc_zero_on_merged_gds {
    foreach n {utfa kit} {
        foreach u $utils {
            set r [rec $n $u drc.rec]
            assert {[dict get $r magic] == 0 && [dict get $r klayout] == 0 && [dict get $r klayout_lydrc] == 0} "$n $u: DRC $r"
        }
    }
}

test drc_catches_met1_below_width {
    set d [scratch drc]
    set gds [file join [blk_dir utfa [lindex $utils 0]] merged.gds]
    # just past the limit (0.135 um) fails both checkers; at the limit (0.14 um) passes both
    foreach {w expect} {0.135 fail 0.14 pass} {
        exec klayout -zz -rd input=$gds -rd output=$d/w$w.gds -rd x=0.6 -rd y=0.6 -rd w=$w \
            -r [file join $::utfa::root tests cases block_plant_met1.rb]
        if {$expect eq "fail"} {
            set out [must_fail tclsh $::flow/blockdrc.tcl utfa [lindex $::utils 0] -gds $d/w$w.gds -out $d/w$w]
            assert_fail $out "blockdrc utfa [lindex $::utils 0]" {{Magic DRC: [1-9]* errors*} {KLayout sky130A_mr.drc: [1-9]* errors*}}
            set r [utfa_read $d/w$w/drc.rec]
            assert {[dict get $r magic] >= 1 && [dict get $r klayout] >= 1} "one checker missed it: $r"
        } else {
            must_pass tclsh $::flow/blockdrc.tcl utfa [lindex $::utils 0] -gds $d/w$w.gds -out $d/w$w
        }
    }
}

# poly.7 (source/drain length 0.25 um) is coded, of the kit's KLayout decks, only in sky130A.lydrc:
# an n device whose diffusion reaches 0.245 um (one 5 nm step under the rule) past its gate, planted
# in the merged GDS, fails blockdrc on that deck naming poly.7, while sky130A_mr.drc sees nothing.
# Its twin at 0.25 um is clean on that deck (blockdrc still fails it: Magic wants a tap near the
# lone device, LU.2).
test drc_catches_sd_below_poly7 {
    set d [scratch drc_poly7]
    set u [lindex $utils 0]
    set gds [file join [blk_dir utfa $u] merged.gds]
    foreach sd {0.245 0.25} {
        exec klayout -zz -rd input=$gds -rd output=$d/sd$sd.gds -rd x=0.6 -rd y=0.6 -rd sd=$sd \
            -r [file join $::utfa::root tests cases block_plant_sd.rb]
        set out [must_fail tclsh $::flow/blockdrc.tcl utfa $u -gds $d/sd$sd.gds -out $d/sd$sd]
        set r [utfa_read $d/sd$sd/drc.rec]
        assert {[dict get $r klayout] == 0} "sky130A_mr.drc flagged the plant at $sd: $r"
        if {$sd == 0.245} {
            assert_fail $out "blockdrc utfa $u" {{KLayout sky130A.lydrc: [1-9]* errors *}}
            assert {[regexp -line {^KLayout sky130A\.lydrc: \d+ errors .*\mpoly\.7\M} $out]} "sky130A.lydrc did not name poly.7: $out"
            assert {[dict get $r klayout_lydrc] >= 1} "drc.rec: $r"
        } else {
            assert_fail $out "blockdrc utfa $u" {{Magic DRC: [1-9]* errors*}}
            assert {[regexp {\(LU\.2\)} [utfa_read $d/sd$sd/drc_magic/drc_magic.magic.log]]} "Magic did not name LU.2 at the twin"
            assert {[dict get $r klayout_lydrc] == 0 && ![string match "*sky130A.lydrc*" $out]} "the twin at the rule: $r $out"
        }
    }
}

# The re-laid taps (route.tcl or_taps) rest on Magic's latch-up rules: one inner tap swapped for
# a fill_1 of the same footprint leaves its two wells without a tap within 15 um.
test drc_catches_a_missing_tap {
    set d [scratch notap]
    set u [lindex $utils end]
    set t [utfa_read [file join [blk_dir utfa $u] final.def]]
    assert {[regexp {\n\s*- (TAP_ROW_5_\d+) sky130_fd_sc_hd__tapvpwrvgnd_1 } $t -> inst]} "no tap in row 5"
    utfa_write $d/notap.def [string map [list "- $inst sky130_fd_sc_hd__tapvpwrvgnd_1 " "- $inst sky130_fd_sc_hd__fill_1 "] $t]
    must_pass tclsh $::flow/blockgds.tcl utfa $u -def $d/notap.def -out $d
    set out [must_fail tclsh $::flow/blockdrc.tcl utfa $u -gds $d/merged.gds -out $d]
    assert_fail $out "blockdrc utfa $u" {{Magic DRC: [1-9]* errors*}}
    set log [utfa_read $d/drc_magic/drc_magic.magic.log]
    assert {[regexp {\(LU\.2\)} $log] && [regexp {\(LU\.3\)} $log]} "Magic did not name LU.2 and LU.3"
}

# A copy of the utfa block's merged GDS whose top cell has another name (so the block's has none):
# Magic's `load` of a missing cell makes an empty one, with no DRC error and no device. Block DRC
# checks nothing and fails, every count none, not 0; block LVS extracts nothing and fails.
test drc_and_lvs_fail_without_the_top_cell {
    set d [scratch notop]
    set u [lindex $utils 0]
    set top [lindex [blk_netlist utfa] 1]
    exec klayout -zz -rd input=[file join [blk_dir utfa $u] merged.gds] -rd output=$d/renamed.gds \
        -rd name=${top}_renamed -r [file join $::utfa::root tests cases block_rename_top.rb]
    set out [must_fail tclsh $::flow/blockdrc.tcl utfa $u -gds $d/renamed.gds -out $d/drc]
    assert_fail $out "blockdrc utfa $u" [list "not checked: no cell $top in $d/renamed.gds *"] 1
    set r [utfa_read $d/drc/drc.rec]
    assert {[dict get $r magic] eq "none" && [dict get $r klayout] eq "none" && [dict get $r klayout_lydrc] eq "none"} "drc.rec: $r"
    set out [must_fail tclsh $::flow/blocklvs.tcl utfa $u -gds $d/renamed.gds -out $d/lvs]
    assert_fail $out "blocklvs utfa $u" [list "not extracted: no cell $top in $d/renamed.gds"] 1
}

# An empty reference netlist, or an empty CDL of a cell, is bad input naming the file.
test lvs_refuses_an_empty_reference {
    set d [scratch lvs_empty]
    set u [lindex $utils 0]
    set top [lindex [blk_netlist utfa] 1]
    utfa_write $d/empty.v ""
    set out [must_fail tclsh $::flow/blocklvs.tcl utfa $u -ref $d/empty.v -out $d/ref]
    assert {[string match "*utfa: $d/empty.v: the reference netlist defines no module $top*" $out]} $out
    set cdl [blk_views cdl]
    utfa_write $d/empty.cdl ""
    set out [must_fail tclsh $::flow/blocklvs.tcl utfa $u -cdl [lreplace $cdl 0 0 $d/empty.cdl] -out $d/cdl]
    assert {[string match "*utfa: $d/empty.cdl: the CDL defines no .subckt*" $out]} $out
}

test lvs_matches {
    foreach n {utfa kit} {
        foreach u $utils {
            set r [rec $n $u lvs.rec]
            assert {[dict get $r result] eq "match"} "$n $u: LVS $r"
        }
    }
    # every Utfa cell is compared at transistor level, not as a black box
    set out [utfa_read [file join [blk_dir utfa [lindex $utils 0]] lvs.out]]
    foreach c [utfa_cells] {
        assert {[regexp "Device classes $c and $c are equivalent" $out]} "$c not compared"
    }
}

test lvs_catches_swapped_outputs {
    set d [scratch lvs]
    set u [lindex $utils 0]
    set v [utfa_read [file join [blk_dir utfa $u] lvs.v]]
    # swap the first two outputs of one Utfa cell in a copy of the reference
    lassign [first_utfa_inst] inst master
    lassign [dict get [utfa_celldata $master func cell_func] outputs] o1 o2
    set pat "($master $inst \\(\[^;\]*?)\\.(${o1}|${o2})\\((\[^)\]*)\\)(\[^;\]*?)\\.(${o1}|${o2})\\((\[^)\]*)\\)"
    assert {[regexp $pat $v -> - - n1 - - n2]} "no $o1 and $o2 on $inst"
    set n [regsub $pat $v {\1.\2(\6)\4.\5(\3)} v]
    assert {$n == 1} "could not plant the swap"
    utfa_write $d/bad.v $v
    set out [must_fail tclsh $::flow/blocklvs.tcl utfa $u -ref $d/bad.v -out $d]
    # netgen names the two exchanged nets among those it could not match
    assert_fail $out "blocklvs utfa $u" [list {Final result: Netlists do not match.} \
        "badnets in *[glob_quote [string trim $n1]]*" "badnets in *[glob_quote [string trim $n2]]*"] 1
}

test lvs_catches_a_cut_pin_contact {
    set d [scratch lvscut]
    set u [lindex $utils 0]
    exec klayout -zz -rd input=[file join [blk_dir utfa $u] merged.gds] -rd output=$d/cut.gds \
        -r [file join $::utfa::root tests cases block_cut_via.rb]
    set out [must_fail tclsh $::flow/blocklvs.tcl utfa $u -gds $d/cut.gds -out $d]
    assert_fail $out "blocklvs utfa $u" {{Final result: Netlists do not match.} {badnets in *}} 1
}

# The committed bench record: per netlist, every run up to the highest clean one is clean, the
# first failing one is not, and it is the step after.
test bench_record_is_consistent {
    set f [file join $::utfa::root reports block_sweep.rec]
    assert {[file exists $f]} "no $f: run make bench"
    set all [utfa_read $f]
    foreach n {utfa kit} {
        assert {[dict exists $all $n]} "no sweep of the $n netlist in $f"
        set r [dict get $all $n]
        assert {[dict get $r seed] == [spec block seed]} "$n: swept with seed [dict get $r seed]"
        set runs [dict get $r runs]; set clean none; set fail none
        foreach u [lsort -integer [dict keys $runs]] {
            set x [dict get $runs $u]
            set ok [expr {[dict get $x drt_violations] eq "0" && [dict get $x pin_noap] eq "0" && [dict get $x drt0073] == 0}]
            assert {$ok == ([dict get $x why] eq "")} "$n $u: why '[dict get $x why]' against figures $x"
            if {!$ok} { set fail $u; break }
            set clean $u
        }
        assert {$clean eq [dict get $r clean] && $fail eq [dict get $r fail]} "$n: record says [dict get $r clean]/[dict get $r fail], runs say $clean/$fail"
        assert {[dict get $r from] == [lindex [lsort -integer [dict keys $runs]] 0]} "$n: sweep does not start at [dict get $r from]"
        if {$clean ne "none" && $fail ne "none"} { assert {$fail == $clean + [dict get $r step]} "$n: a gap between $clean and $fail" }
    }
}

# The report's Utfa/kit ratio of the smallest clean core is the sweep record's two core areas divided,
# and a record without the core area of its highest clean route makes the report fail, not print "?".
test report_ratio_of_the_smallest_clean_cores {
    set rec [utfa_read [file join $::utfa::root reports block_sweep.rec]]
    foreach n {utfa kit} { set core($n) [dict get $rec $n runs [dict get $rec $n clean] core_area] }
    set t [utfa_read [file join $::utfa::build block block.md]]
    assert {[regexp {Smallest clean core, Utfa / kit: (\S+)} $t -> r]} "no ratio line in block.md"
    assert {$r eq [format %.3f [expr {$core(utfa) / $core(kit)}]]} "ratio $r, record $core(utfa) / $core(kit)"
}
test report_fails_without_the_core_area_of_the_clean_route {
    set d [scratch sweep_nocore]
    set rec [utfa_read [file join $::utfa::root reports block_sweep.rec]]
    set c [dict get $rec kit clean]
    dict unset rec kit runs $c core_area
    utfa_write $d/sweep.rec $rec
    set out [must_fail tclsh $::flow/blockreport.tcl -sweep $d/sweep.rec -out $d/block.md -times $d/times.md]
    assert {[string match "*core area of the highest clean route*" $out]} $out
}

test committed_report_is_the_regenerated_one {
    set f [file join $::utfa::root reports block.md]
    assert {[utfa_read $f] eq [utfa_read [file join $::utfa::build block block.md]]} \
        "reports/block.md differs from build/block/block.md: run make block-update"
}

# Rows of the report's table whose header starts with FIRST: lists of trimmed cells.
proc report_rows {t first} {
    set rows {}; set on 0
    foreach line [split $t \n] {
        if {[string match "| $first |*" $line]} { set on 1; continue }
        if {$on && [string match "|---*" $line]} continue
        if {$on && [string match "| *" $line]} { lappend rows [lmap x [lrange [split $line |] 1 end-1] {string trim $x}]; continue }
        set on 0
    }
    return $rows
}

test report_has_the_measured_figures {
    set f [file join $::utfa::build block block.md]
    assert {[file exists $f]} "no $f"
    set t [utfa_read $f]
    set route [lmap r [report_rows $t netlist] { expr {[llength $r] == 11 ? $r : [continue]} }]
    set sign [lmap r [report_rows $t netlist] { expr {[llength $r] == 5 + [llength [spec block signoff_corners]] ? $r : [continue]} }]
    assert {[llength $route] == 2 * [llength $utils] && [llength $sign] == 2 * [llength $utils]} "report rows: [llength $route] / [llength $sign]"
    foreach row $route {
        lassign $row n u core pu drt noap d73 ov it1 it1a iters
        set r [rec $n $u route.rec]
        assert {$core > 100 && $drt == 0 && $noap == 0 && $d73 == 0 && [string is double -strict $ov]} "row: $row"
        assert {$core == [dict get $r core_area]} "report core area $core is not the routed one"
        assert {$pu > 0.5 && $pu < 1.0} "placed utilisation $pu"
        assert {$it1 == [dict get $r drt_iter1] && $it1a == [dict get $r drt_iter1_adder] && $iters == [dict get $r drt_iterations]} "iteration figures stale: $row"
    }
    foreach row $sign {
        set n [lindex $row 0]; set u [lindex $row 1]; set s [rec $n $u sta.rec]
        set i 2
        foreach c [spec block signoff_corners] {
            lassign [split [lindex $row $i] /] st ht
            assert {[string trim $st] == [dict get $s corners $c setup_slack] && \
                    [string trim $ht] == [dict get $s corners $c hold_slack]} "$n $u $c slack in report is stale"
            incr i
        }
        assert {[lindex $row $i] == [dict get $s power total_mw]} "$n $u power in report is stale"
        assert {[regexp {^0 / 0 / 0$} [lindex $row $i+1]] && [lindex $row $i+2] eq "match"} "sign-off columns: $row"
    }
    set a [dict get [rec utfa [lindex $utils 0] sta.rec] power activity]
    assert {[string match "*-activity $a*" $t]} "the report does not state the input activity"
}

test block_uses_the_committed_utfa_views {
    set root $::utfa::root
    foreach u $utils {
        set r [dict get [rec utfa $u route.rec] inputs]
        assert {[dict get $r lef] eq [blk_views lef]} "utfa $u routed with [dict get $r lef]"
        assert {[dict get $r site] eq "$root/tech/utfa_dh.lef"} "utfa $u site [dict get $r site]"
        foreach c [spec block signoff_corners] {
            set lib [dict get [rec utfa $u sta.rec] corners $c utfa_liberty]
            assert {$lib eq "$root/lib/utfa__[spec corners $c liberty].lib"} "utfa $u timed with $lib"
        }
    }
}

done_tests
