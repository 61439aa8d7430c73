# Block utfa_mac4 (gate 11): netlists against the model, row audit with a planted wrong-pair
# cell, route gate limits, zero DRT violations, DRC and LVS of the merged GDS with planted
# faults, and a report that carries the measured figures. Reads build/block/ (made by make).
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
    must_pass tclsh [file join $::utfa::root blocks utfa_mac4 gen.tcl] $d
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
# The first instance of a Utfa cell in the Utfa netlist: {name master}.
proc first_utfa_inst {} {
    dict for {n mp} [instances [lindex [blk_netlist utfa] 0]] {
        if {[lindex $mp 0] in [utfa_cells]} { return [list $n [lindex $mp 0]] }
    }
    error "no Utfa cell in the Utfa netlist"
}

test netlists_differ_only_in_the_adders_and_use_every_cell {
    set u [instances [lindex [blk_netlist utfa] 0]]; set k [instances [lindex [blk_netlist kit] 0]]
    assert {[lsort [dict keys $u]] eq [lsort [dict keys $k]]} "the netlists have different instances"
    set used {}
    dict for {n mp} $u {
        lassign $mp mu pu; lassign [dict get $k $n] mk pk
        assert {$pu eq $pk} "$n is wired differently in the two netlists"
        assert {$mk ni [utfa_cells]} "Utfa cell $mk in the kit netlist ($n)"
        if {$mu eq $mk} continue
        assert {$mu in [utfa_cells] && [string match sky130_fd_sc_hd__* $mk]} "$n: $mu in one netlist, $mk in the other"
        lappend used $mu
    }
    foreach c [utfa_cells] { assert {$c in $used} "the Utfa netlist does not use $c" }
}

test netlist_fault_fails_the_model_check {
    set d [scratch simbad]
    set v [utfa_read [lindex [blk_netlist utfa] 0]]
    set n [regsub {(u_pp_0_1 \(\.A\()a\[0\]} $v {\1a[1]} v]
    assert {$n == 1} "could not plant the fault"
    utfa_write $d/bad.v $v
    must_fail tclsh $flow/blocksim.tcl utfa -verilog $d/bad.v -out $d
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

test route_gate_limits_on_log_copies {
    set d [scratch routelog]
    set log [utfa_read [file join [blk_dir utfa [lindex $utils 0]] route.log]]
    set u [lindex $utils 0]
    utfa_write $d/ok.log $log
    must_pass tclsh $flow/route.tcl utfa $u -relog $d/ok.log -out $d/ok
    set last [string last "Number of violations = 0." $log]
    assert {$last > 0} "no final zero violation count in the log"
    set cases [dict create \
        drt1 [string replace $log $last $last+25 "Number of violations = 1."] \
        noap1 [regsub {#stdCellPinNoAp\s*= 0} $log {#stdCellPinNoAp        = 1}] \
        drt73 "$log\n\[ERROR DRT-0073\] No access point for [lindex [first_utfa_inst] 0]/A.\n" \
        audit1 [regsub {UTFA rowaudit 0} $log {UTFA rowaudit 1}] \
        nodrt [regsub -all {DRT-0199} $log {DRT-XXXX}]]
    dict for {k t} $cases {
        assert {$t ne $log} "case $k changed nothing"
        utfa_write $d/$k.log $t
        must_fail tclsh $flow/route.tcl utfa $u -relog $d/$k.log -out $d/$k
    }
}

test zero_drt_violations_and_pin_access {
    foreach n {utfa kit} {
        foreach u $utils {
            set r [rec $n $u route.rec]
            assert {[dict get $r drt_violations] == 0} "$n $u: [dict get $r drt_violations] DRT violations"
            assert {[dict get $r pin_noap] == 0 && [dict get $r drt0073] == 0} "$n $u: pin access $r"
            assert {[string is double -strict [dict get $r grt_overflow]]} "$n $u: no GRT overflow figure"
            assert {[file exists [file join [blk_dir $n $u] route.ok]]}
        }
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
        }
    }
}

test drc_zero_on_merged_gds {
    foreach n {utfa kit} {
        foreach u $utils {
            set r [rec $n $u drc.rec]
            assert {[dict get $r magic] == 0 && [dict get $r klayout] == 0} "$n $u: DRC $r"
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

test committed_report_is_the_regenerated_one {
    set f [file join $::utfa::root reports block.md]
    assert {[utfa_read $f] eq [utfa_read [file join $::utfa::build block block.md]]} \
        "reports/block.md differs from build/block/block.md: run make block-update"
}

test report_has_the_measured_figures {
    set f [file join $::utfa::build block block.md]
    assert {[file exists $f]} "no $f"
    set t [utfa_read $f]
    set rows [regexp -all -inline -line {^\| (?:utfa|kit) \|.*$} $t]
    assert {[llength $rows] == 2 * [llength $utils]} "report rows: [llength $rows]"
    foreach row $rows {
        set f [lmap x [lrange [split $row |] 1 end-1] {string trim $x}]
        lassign $f n u core pu drt noap ov
        assert {$core > 100 && $drt == 0 && $noap == 0 && [string is double -strict $ov]} "row: $row"
        set r [rec $n $u route.rec]; set s [rec $n $u sta.rec]
        assert {$core == [dict get $r core_area]} "report core area $core is not the routed one"
        assert {$pu > 0.5 && $pu < 1.0} "placed utilisation $pu"
        set i 7
        foreach c [spec block signoff_corners] {
            lassign [split [lindex $f $i] /] st ht
            assert {[string trim $st] == [dict get $s corners $c setup_slack] && \
                    [string trim $ht] == [dict get $s corners $c hold_slack]} "$n $u $c slack in report is stale"
            incr i
        }
        assert {[regexp {^0 / 0$} [lindex $f $i]] && [lindex $f $i+1] eq "match"} "sign-off columns: $row"
    }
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
