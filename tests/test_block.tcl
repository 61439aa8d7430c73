# The block (gate 11; spec `block name`): netlists against the model, row audit with a planted
# wrong-pair cell, route gate limits, zero DRT violations, first-iteration pin figures, DRC and
# LVS of the merged GDS with planted faults, the bench record, and a report that carries the
# measured figures. Reads build/block/ (made by make).
# shard: 8 (tests/run.tcl runs this file as 8 processes side by side, lib.tcl test_mine)
source [file join [file dirname [info script]] lib.tcl]
source [file join $::utfa::root flow blocklib.tcl]
source [file join $::utfa::root flow rowaudit.tcl]

set flow [file join $::utfa::root flow]
set utils [spec block utilisations]
proc rec {n u f} {
    set p [file join [blk_dir $n $u] $f]
    if {![file exists $p]} { error "no $p (run make block)" }
    return [utfa_read $p]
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
        must_fail tclsh $flow/blocksim.tcl $n -verilog $d/bad_$n.v -out $d/$n
    }
}

test model_check_wants_2000_cycles_resets_and_wraps {
    set d [scratch simshort]
    # one cycle short of the floor fails
    set out [must_fail tclsh $flow/blocksim.tcl kit -cycles 1999 -out $d/short]
    assert {[string match "*only 1999 cycles*" $out]} $out
    set tb [utfa_read [file join [blk_src] [blk_name]_tb.v]]
    # a bench that never resets after the start, and one whose operands never wrap the accumulator
    set cases [dict create \
        noreset [list {rst = (i < 2) || (($random(seed) & 127) == 0);} {rst = (i < 2);} "*no reset*"] \
        nowrap [list {a = $random(seed); b = $random(seed);} {a = $random(seed) & 1; b = $random(seed) & 1;} "*never wrapped*"]]
    dict for {c x} $cases {
        lassign $x from to why
        set t [string map [list $from $to] $tb]
        set t [string map [list {a = 8'hff; b = 8'hff;} {a = 0; b = 0;}] $t]
        assert {$t ne $tb} "case $c changed nothing"
        utfa_write $d/$c.v $t
        set out [must_fail tclsh $flow/blocksim.tcl kit -tb $d/$c.v -out $d/$c]
        assert {[string match $why $out]} "$c: $out"
    }
}

test rowaudit_passes_routed_blocks {
    foreach u $utils {
        foreach f {placed.def final.def} { must_pass tclsh $flow/rowaudit.tcl -def [file join [blk_dir utfa $u] $f] }
    }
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
    assert {[string match "*[lindex [first_utfa_inst] 0]*bottom rail is VPWR*" $out]} "audit output: $out"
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
            assert {[string match "*$inst*bottom rail is VPWR*" $out]} "audit did not name the VPWR bottom: $out"
        }
    }
}

# Damaged copies of a routed log, each just past one limit of the route gate.
proc route_log_cases {log} {
    set last [string last "Number of violations = 0." $log]
    assert {$last > 0} "no final zero violation count in the log"
    dict create \
        drt1 [string replace $log $last $last+25 "Number of violations = 1."] \
        noap1 [regsub {#stdCellPinNoAp\s*= 0} $log {#stdCellPinNoAp        = 1}] \
        drt73 "$log\n\[ERROR DRT-0073\] No access point for u_pp_0_0/A.\n" \
        nodrt [regsub -all {DRT-0199} $log {DRT-XXXX}]
}

test route_gate_limits_on_log_copies {
    set d [scratch routelog]
    set u [lindex $utils 0]
    foreach n {kit utfa} {
        set log [utfa_read [file join [blk_dir $n $u] route.log]]
        utfa_write $d/ok_$n.log $log
        must_pass tclsh $flow/route.tcl $n $u -relog $d/ok_$n.log -out $d/ok_$n
        set cases [route_log_cases $log]
        if {$n eq "utfa"} { dict set cases audit1 [regsub {UTFA rowaudit 0} $log {UTFA rowaudit 1}] }
        dict for {k t} $cases {
            assert {$t ne $log} "case $k changed nothing"
            utfa_write $d/${n}_$k.log $t
            must_fail tclsh $flow/route.tcl $n $u -relog $d/${n}_$k.log -out $d/${n}_$k
        }
    }
}

test route_takes_other_densities_only_as_a_sweep {
    set d [scratch sweepopt]
    set u [lindex $utils 0]
    utfa_write $d/ok.log [utfa_read [file join [blk_dir kit $u] route.log]]
    set other [expr {[lindex $utils end] + 2}]
    set out [must_fail tclsh $flow/route.tcl kit $other -relog $d/ok.log -out $d/a]
    assert {[string match "*UTIL must be one of*" $out]} $out
    must_pass tclsh $flow/route.tcl kit $other -sweep 1 -relog $d/ok.log -out $d/b
    must_fail tclsh $flow/route.tcl kit 100 -sweep 1 -relog $d/ok.log -out $d/c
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
            set boxes [expr {[file exists $rpt] ? [regexp -all {bbox = } [utfa_read $rpt]] : 0}]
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

# The setup gate at its limit: the kit block with the clock period cut by its worst setup slack
# less 10 ps still passes, by that slack plus 10 ps fails.
test sta_gate_at_the_setup_limit {
    set d [scratch stalimit]
    set u [lindex $utils 0]
    set s [rec kit $u sta.rec]
    set worst [tcl::mathfunc::min {*}[lmap c [spec block signoff_corners] { dict get $s corners $c setup_slack }]]
    set p [spec block sdc clock_period]
    foreach {case cut expect} [list pass [expr {$worst - 0.01}] must_pass fail [expr {$worst + 0.01}] must_fail] {
        set t [string map [list "-period $p " "-period [format %.4f [expr {$p - $cut}]] "] [utfa_read [blk_sdc]]]
        assert {$t ne [utfa_read [blk_sdc]]} "could not change the clock period"
        utfa_write $d/$case.sdc $t
        $expect tclsh $::flow/sta.tcl kit $u -sdc $d/$case.sdc -out $d/$case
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
    assert {[string match "*no Liberty cell for*$cell*" $out]} $out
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
            must_fail tclsh $::flow/blockdrc.tcl utfa [lindex $::utils 0] -gds $d/w$w.gds -out $d/w$w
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
            assert {[regexp "blockdrc utfa $u: FAIL\n" $out]} "no FAIL line: $out"
            assert {[regexp -line {^KLayout sky130A\.lydrc: \d+ errors .*\mpoly\.7\M} $out]} "sky130A.lydrc did not name poly.7: $out"
            assert {[dict get $r klayout_lydrc] >= 1} "drc.rec: $r"
        } else {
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
    must_fail tclsh $::flow/blockdrc.tcl utfa $u -gds $d/merged.gds -out $d
    set log [utfa_read $d/drc_magic/drc_magic.magic.log]
    assert {[regexp {\(LU\.2\)} $log] && [regexp {\(LU\.3\)} $log]} "Magic did not name LU.2 and LU.3"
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
    set n [regsub $pat $v {\1.\2(\6)\4.\5(\3)} v]
    assert {$n == 1} "could not plant the swap"
    utfa_write $d/bad.v $v
    must_fail tclsh $::flow/blocklvs.tcl utfa $u -ref $d/bad.v -out $d
}

test lvs_catches_a_cut_pin_contact {
    set d [scratch lvscut]
    set u [lindex $utils 0]
    exec klayout -zz -rd input=[file join [blk_dir utfa $u] merged.gds] -rd output=$d/cut.gds \
        -r [file join $::utfa::root tests cases block_cut_via.rb]
    must_fail tclsh $::flow/blocklvs.tcl utfa $u -gds $d/cut.gds -out $d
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
