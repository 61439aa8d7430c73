#!/usr/bin/env tclsh
# Independent bench (verify/): shares no code with the characterizer (flow/characterize.tcl,
# flow/ngspice.tcl, flow/liberty.tcl); of flow/ it uses only common.tcl (paths, spec, tool runners).
# Gate 8: independent bench of a cell's extracted netlist, checked against its Liberty.
#   tclsh verify/bench.tcl CELL ?-corner tt? ?-netlist P? ?-subckt NAME? ?-out DIR?
#                        ?-lib P? ?-datasheet P? ?-nosim? ?-nocheck?
# Simulation (per cell and corner the stimuli dealt to sessions side by side, vsim::per_part each, then
# short sessions that tune the driver of the re-simulated arc) writes OUT/results.tcl; the check compares every Liberty entry
# type and the datasheet figures with it. -nosim reuses an existing results.tcl (the tests feed
# damaged Liberty copies that way). The re-simulated arc is run on the cell's own netlist only
# (not on a kit counterpart, -subckt other than CELL: no Liberty of ours describes it).
# Exit 0 pass, 1 the gate failed, 2 bad input.
source [file join [file dirname [info script]] .. flow common.tcl]
source [file join $::utfa::root verify lib.tcl]
source [file join $::utfa::root verify sim.tcl]
source [file join $::utfa::root verify check.tcl]
source [file join $::utfa::root verify ds.tcl]

proc bench_args {argv} {
    if {[llength $argv] < 1 || [string match -* [lindex $argv 0]]} {
        utfa_die "usage: bench.tcl CELL ?-corner C? ?-netlist P? ?-subckt N? ?-out DIR? ?-lib P? ?-datasheet P? ?-nosim? ?-nocheck?"
    }
    set cell [lindex $argv 0]
    set o [dict create corner tt netlist "" subckt $cell out "" lib "" datasheet "" sim 1 check 1]
    for {set k 1} {$k < [llength $argv]} {incr k} {
        set a [lindex $argv $k]
        switch -- $a {
            -nosim   { dict set o sim 0 }
            -nocheck { dict set o check 0 }
            -corner - -netlist - -subckt - -out - -lib - -datasheet {
                if {$k + 1 >= [llength $argv]} { utfa_die "option $a needs a value" }
                dict set o [string range $a 1 end] [lindex $argv [incr k]]
            }
            default { utfa_die "unknown option $a" }
        }
    }
    set c [dict get $o corner]
    if {![dict exists [spec corners] $c]} { utfa_die "unknown corner $c (spec corners: [dict keys [spec corners]])" }
    if {[dict get $o netlist] eq ""} { dict set o netlist [file join $::utfa::build cells $cell $cell.pex.spice] }
    if {[dict get $o out] eq ""} { dict set o out [file join $::utfa::build bench $cell $c] }
    if {[dict get $o lib] eq ""} {
        dict set o lib [file join $::utfa::build lib utfa__[spec corners $c liberty].lib]
    }
    return [list $cell $o]
}

# Ports of SUBCKT named as the cell's pins, and the outputs it has. A kit counterpart may name
# its pins otherwise (the cell's `compare` entry maps kit pin -> cell pin, e.g. maj3's C X to CIN
# COUT) and may have fewer outputs: it is measured on those alone. Every input must be there.
proc bench_ports {cell func netlist subckt} {
    set map [expr {[dict exists $func compare $subckt] ? [dict get $func compare $subckt] : {}}]
    set ports [lmap p [vsim::ports $netlist $subckt] { expr {[dict exists $map $p] ? [dict get $map $p] : $p} }]
    foreach p [dict get $func inputs] {
        if {$p ni $ports} { utfa_die "$subckt has no pin for input $p of $cell (ports: $ports; map: $map)" $netlist }
    }
    set outs [lmap o [dict get $func outputs] { if {$o in $ports} { set o } else continue }]
    if {![llength $outs]} { utfa_die "$subckt has none of the outputs of $cell" $netlist }
    return [list $ports $outs]
}

# Run the bench for CELL with options O; returns the results dict (also written to results.tcl).
proc bench_simulate {cell o} {
    set func [utfa_func $cell]
    set corner [dict get $o corner]
    set cs [spec corners $corner]
    set vsim::seg_ns [expr {max(3.0, [dict get [spec tolerances logic_settle_ns] $corner] + 1.0)}]
    set dir [dict get $o out]
    file mkdir $dir
    set netlist [dict get $o netlist]
    if {![file exists $netlist]} { utfa_die "no netlist" $netlist }
    set subckt [dict get $o subckt]
    set slew [spec datasheet_point input_slew]
    set load [spec datasheet_point load]
    set kitlib [file join [utfa_kit] libs.ref sky130_fd_sc_hd lib [dict get $cs kit_liberty].lib]
    set cx [expr {max(0.0, [vsim::driver_load $kitlib $slew] - $vsim::cin_guess)}]
    lassign [bench_ports $cell $func $netlist $subckt] ports outputs
    set cfg [dict create subckt $subckt corner $corner netlist $netlist \
        ports $ports inputs [dict get $func inputs] outputs $outputs \
        model [dict get $cs model_section] temp [dict get $cs temperature] vdd [dict get $cs vdd] \
        slew $slew load $load cx [format %.6g $cx]]
    set edges [vsim::write_deck $dir $cfg]
    foreach f [glob -nocomplain -directory $dir tran.txt tran_*.txt leak_*.txt] { file delete $f }
    vsim::ngspice_parts $dir
    set res [measure $dir $cfg $func $edges]
    dict set res meta [dict merge $cfg [dict create devices [vsim::device_count $netlist $subckt] cell $cell]]
    file delete -force [file join $dir resim]
    if {$subckt eq $cell} {
        set arc [resim_arc $res $outputs [dict get $func inputs] \
            [expr {[dict exists $func side_states] && [dict get $func side_states] eq "worst"}]]
        dict set res resim [resim_tune [file join $dir resim] $cfg $func $arc res]
    }
    utfa_write [file join $dir results.tcl] "# bench results of $subckt at $corner (verify/bench.tcl)\nset bench [list $res]\n"
    return $res
}

# The re-simulated arc, chosen from the function and the bench alone (not from the Liberty it
# checks): of the arcs (output, input) with the most sensitizing states of the other inputs, the
# one whose states' rising-output delays spread most on the bench (first in output and input
# order on a tie), so that a min-for-max table is far from the truth; of its states, the one
# where the rising output is slowest (the Liberty's worst state, which min-for-max understates),
# and of the states of that sense, the one where the falling output is slowest (a worst-state
# table's falling edge comes from there); per output edge also the state of that sense with the
# largest transition, where it is another (a worst-state transition table comes from there).
# Returns {out OUT in IN side SIDE sense positive_unate|negative_unate sides {INPUT-EDGE SIDE ...}
# runs {KEY {dir INPUT-EDGE side SIDE kinds {delay trans}}}}: SIDE the rising output's state, SIDES
# the slowest state of each input edge; RUNS what is re-simulated: KEY rise|fall (the slowest
# state; its transition too unless) rise_trans|fall_trans (the largest transition's state).
# BYSENSE (a worst-side-state cell, whose Liberty group covers every state of one sense): per arc
# and sense, the score is the lesser of the states' spread (either output edge, less 1) and the
# relative difference of the slowest rise and the slowest fall, so that both a min for max and a
# swapped edge stand out; the arc keeps the sense of the best score.
proc resim_arc {res outputs inputs {bysense 0}} {
    set cand {}; set nbest 0
    foreach out $outputs {
        foreach in $inputs {
            set sides [lsort -unique [lmap e [dict get $res edges] {
                if {[dict get $e input] eq $in && [dict exists $e d outs $out]} { dict get $e side } else continue }]]
            if {[llength $sides] > $nbest} { set nbest [llength $sides]; set cand {} }
            if {[llength $sides] == $nbest && $nbest} { lappend cand [list $out $in] }
        }
    }
    if {!$nbest} { error "bench: no input edge switches an output" }
    set spread 0
    foreach c $cand {
        lassign $c out in
        foreach want [expr {$bysense ? {positive_unate negative_unate} : {any}}] {
            set ds {rise {} fall {}}
            foreach e [dict get $res edges] {
                if {[dict get $e input] ne $in || ![dict exists $e d outs $out]} continue
                set o [dict get $e d outs $out]
                set sense [expr {[dict get $e dir] eq [dict get $o dir] ? "positive_unate" : "negative_unate"}]
                if {$want ne "any" && $sense ne $want} continue
                dict lappend ds [dict get $o dir] [dict get $o delay]
            }
            set r [dict get $ds rise]; set f [dict get $ds fall]
            if {[llength $r] < 1} continue
            set s [expr {[tcl::mathfunc::max {*}$r] / [tcl::mathfunc::min {*}$r]}]
            if {$want ne "any"} {
                if {[llength $f] < 1} continue
                set R [tcl::mathfunc::max {*}$r]; set F [tcl::mathfunc::max {*}$f]
                set s [expr {min(max($s, [tcl::mathfunc::max {*}$f] / [tcl::mathfunc::min {*}$f]) - 1, abs($R - $F) / max($R, $F))}]
            }
            if {$s > $spread} { set spread $s; set best [list $out $in $want] }
        }
    }
    lassign $best out in want
    set arc [dict create out $out in $in]
    if {$want ne "any"} { dict set arc sense $want }
    foreach odir {rise fall} {
        foreach key {delay trans} {
            set worst -1
            foreach e [dict get $res edges] {
                if {[dict get $e input] ne $in || ![dict exists $e d outs $out]} continue
                set o [dict get $e d outs $out]
                set sense [expr {[dict get $e dir] eq [dict get $o dir] ? "positive_unate" : "negative_unate"}]
                if {[dict get $o dir] ne $odir || [dict get $o $key] <= $worst} continue
                if {($odir eq "fall" || $key eq "trans" || $want ne "any") && $sense ne [dict get $arc sense]} continue
                set worst [dict get $o $key]
                if {$odir eq "rise" && $key eq "delay"} { dict set arc side [dict get $e side]; dict set arc sense $sense }
                set at($key) [list [dict get $e dir] [dict get $e side]]
            }
        }
        lassign $at(delay) d side
        dict set arc sides $d $side
        if {$at(trans) eq $at(delay)} {
            dict set arc runs $d [dict create dir $d side $side kinds {delay trans}]
        } else {
            dict set arc runs $d [dict create dir $d side $side kinds delay]
            dict set arc runs ${d}_trans [dict create dir $d side [lindex $at(trans) 1] kinds trans]
        }
    }
    return $arc
}

# The estimate of the driver load that makes the pin slew TARGET, from the points {cx slew}
# simulated so far: linear between the nearest points on either side of TARGET, else from the
# two nearest on one side (no lower than 0, no higher than 4 x the largest load tried).
proc resim_next {pts target} {
    set lo {}; set hi {}
    foreach p [lsort -real -index 1 $pts] {
        if {[lindex $p 1] <= $target} { set lo $p } elseif {$hi eq ""} { set hi $p }
    }
    if {$lo ne "" && $hi ne ""} {
        set pair [list $lo $hi]
    } else {
        set near [lsort -real -index 2 [lmap p $pts { list {*}$p [expr {abs([lindex $p 1] - $target)}] }]]
        set pair [lrange $near 0 1]
    }
    lassign $pair a b
    lassign $a ca sa; lassign $b cb sb
    set cmax [tcl::mathfunc::max {*}[lmap p $pts { lindex $p 0 }]]
    if {$b eq "" || $sa == $sb} { return $ca }
    set c [expr {$ca + ($target - $sa) * ($cb - $ca) / ($sb - $sa)}]
    return [expr {min(max($c, 0.0), 4 * $cmax)}]
}

# Re-simulate ARC with the bench's own driver, its load tuned per run (input edge and state, the
# arc's `runs`) so that the measured pin slew is the datasheet slew at the datasheet load: a fixed
# number of rounds (vsim::resim_spread), each one ngspice session with three candidate loads per
# run around the running estimate (the first estimate is the bench's own load cx); the candidate
# whose slew came closest is kept. Function errors go to the results RESV names.
# Returns ARC with {slew load edges {RUN {cx slew outs}} tuning {RUN {{cx slew} ...}}}.
proc resim_tune {dir cfg func arc resv} {
    upvar 1 $resv res
    set target [dict get $cfg slew]
    set runs [dict keys [dict get $arc runs]]
    foreach k $runs { dict set guess $k [dict get $cfg cx]; dict set pts $k {}; dict set all $k {} }
    set r 0
    foreach sp $vsim::resim_spread {
        set cands {}
        foreach k $runs {
            set g [dict get $guess $k]
            foreach f [list [expr {1 - $sp}] 1.0 [expr {1 + $sp}]] { lappend cands [list $k [dict get $arc runs $k dir] [expr {$g * $f}]] }
        }
        set rd [file join $dir round[incr r]]
        vsim::resim_deck $rd $cfg $arc $cands
        vsim::ngspice $rd
        foreach m [vsim::resim_measure $rd $cfg $cands] {
            set k [dict get $m key]
            if {[dict get $m slew] eq ""} { error "bench: resim round $r: no full [dict get $m dir] edge on the pin at load [dict get $m cx] pF" }
            dict lappend pts $k [list [dict get $m cx] [dict get $m slew]]
            dict lappend all $k $m
        }
        foreach k $runs { dict set guess $k [resim_next [dict get $pts $k] $target] }
    }
    set vdd [dict get $cfg vdd]
    set edges [dict create]
    foreach k $runs {
        set m [lindex [lsort -real -index 1 [lmap m [dict get $all $k] { list $m [expr {abs([dict get $m slew] - $target)}] }]] 0 0]
        set d [dict get $arc runs $k dir]
        set side [dict get $arc runs $k side]; set in [dict get $arc in]
        set before [dict merge $side [list $in [expr {$d eq "fall"}]]]
        set after  [dict merge $side [list $in [expr {$d eq "rise"}]]]
        foreach o [dict get $cfg outputs] {
            set f [dict get $func functions $o]
            set want0 [vlib::eval_bool $f $before]; set want1 [vlib::eval_bool $f $after]
            set got0 [logic_of [dict get $m before $o] $vdd]; set got1 [logic_of [dict get $m after $o] $vdd]
            if {$got0 ne $want0 || $got1 ne $want1} {
                dict lappend res errors "resim: $o after $in $d with $side: $got0->$got1, function says $want0->$want1"
            } elseif {$want0 != $want1 && ![dict exists $m outs $o]} {
                dict lappend res errors "resim: no full edge on $o after $in $d with $side"
            }
        }
        dict set edges $k [dict create cx [dict get $m cx] slew [dict get $m slew] outs [dict get $m outs]]
    }
    return [dict merge $arc [dict create slew $target load [dict get $cfg load] edges $edges tuning $pts]]
}

# Logic value of V (fraction of vdd) with the spec's thresholds, or X in between.
proc logic_of {v vdd} {
    if {$v >= [spec tolerances logic_high_min_frac] * $vdd} { return 1 }
    if {$v <= [spec tolerances logic_low_max_frac] * $vdd} { return 0 }
    return X
}

# Column NAME of a wrdata dict (names are lower case there).
proc col {w name} {
    set k [string tolower $name]
    if {![dict exists $w $k]} { error "bench: no vector $name in the waveform file" }
    return [dict get $w $k]
}

# All edge measurements; units ns, pF, pJ, nW.
proc measure {wdir cfg func edges} {
    dict with cfg {}
    set res [dict create edges {} leak {} errors {}]
    set blk ""
    foreach e $edges {
        # each stimulus (block) has its own transient
        if {[dict get $e block] ne $blk} {
            set blk [dict get $e block]
            set w [vsim::read_tran [file join $wdir tran_$blk.txt] [expr {2 * $vsim::seg_ns}]]
            set time [lmap t [dict get $w time] { expr {$t * 1e9} }]
            set ipd [col $w i(VPD)]; set ibd [col $w i(VBD)]; set igd [col $w i(VGD)]
            set supply [lmap a $ipd b $ibd { expr {-($a + $b)} }]
        }
        set in [dict get $e input]; set dir [dict get $e dir]
        set t0 [dict get $e t0]
        set i0 [vsim::at $time $t0]; set i1 [vsim::at $time [expr {$t0 + $vsim::seg_ns}]]
        set before [dict merge [dict get $e side] [list $in [expr {$dir eq "fall"}]]]
        set after  [dict merge [dict get $e side] [list $in [expr {$dir eq "rise"}]]]
        set r [dict create input $in dir $dir side [dict get $e side]]
        foreach inst {d} inode [list in_$in] {
            set ed [vsim::edge $time [col $w v($inode)] $vdd $dir $i0 $i1]
            if {$ed eq ""} { error "bench: no $dir edge on $inode at $t0 ns" }
            lassign $ed tin sin
            set outs {}
            foreach out $outputs {
                set v [col $w v(${inst}_$out)]
                set f [dict get $func functions $out]
                set want0 [vlib::eval_bool $f $before]; set want1 [vlib::eval_bool $f $after]
                set got0 [logic_of [lindex $v $i0] $vdd]; set got1 [logic_of [lindex $v [expr {$i1 - 1}]] $vdd]
                if {$got0 ne $want0 || $got1 ne $want1} {
                    dict lappend res errors "$inst: $out after $in $dir with [dict get $e side]: $got0->$got1, function says $want0->$want1"
                    continue
                }
                if {$want0 == $want1} continue
                set odir [expr {$want1 ? "rise" : "fall"}]
                set eo [vsim::edge $time $v $vdd $odir $i0 $i1]
                if {$eo eq ""} { dict lappend res errors "$inst: no full $odir edge on $out"; continue }
                lassign $eo tout sout
                dict set outs $out [dict create dir $odir delay [expr {$tout - $tin}] trans $sout]
            }
            dict set r $inst [dict create slew $sin outs $outs]
        }
        # energy drawn from VPWR+VPB in the segment, less the static draw (J -> pJ via ns * A * V = nJ)
        set st [expr {([lindex $supply $i0] + [lindex $supply [expr {$i1 - 1}]]) / 2}]
        set span [expr {[lindex $time [expr {$i1 - 1}]] - [lindex $time $i0]}]
        set e_sup [expr {$vdd * ([vsim::integral $time $supply $i0 [expr {$i1 - 1}]] - $st * $span) * 1e3}]
        set gs [expr {([lindex $igd $i0] + [lindex $igd [expr {$i1 - 1}]]) / 2}]
        set e_gnd [expr {$vdd * ([vsim::integral $time $igd $i0 [expr {$i1 - 1}]] - $gs * $span) * 1e3}]
        # charge into the input from the driver (A*ns = nC -> pC; / V = pF)
        set q [expr {[vsim::integral $time [col $w i(VM_$in)] $i0 [expr {$i1 - 1}]] * 1e3}]
        dict set r e_supply $e_sup
        dict set r e_gnd $e_gnd
        dict set r cin [expr {abs($q) / $vdd}]
        dict lappend res edges $r
    }
    # leakage per input state: VPWR and VPB currents (A * V = W -> nW)
    set n [llength $inputs]
    for {set s 0} {$s < (1 << $n)} {incr s} {
        set state {}
        for {set k 0} {$k < $n} {incr k} { dict set state [lindex $inputs $k] [expr {($s >> ($n - 1 - $k)) & 1}] }
        set l [vsim::read_wrdata [file join $wdir leak_$s.txt]]
        set p [expr {-$vdd * ([lindex [col $l i(VPL)] 0] + [lindex [col $l i(VBL)] 0]) * 1e9}]
        foreach out $outputs {
            set want [vlib::eval_bool [dict get $func functions $out] $state]
            set got [logic_of [lindex [col $l v(l_$out)] 0] $vdd]
            if {$got ne $want} { dict lappend res errors "leakage state $state: $out is $got, function says $want" }
        }
        dict lappend res leak [dict create state $state power $p]
    }
    return $res
}

# The results a simulation wrote (-nosim): missing, garbled, or of another netlist or corner is
# bad input naming the file (checking a Liberty against nothing would be no check at all).
proc bench_results_file {rfile subckt corner} {
    if {![file exists $rfile]} { utfa_die "no bench results (run without -nosim first)" $rfile }
    set bench {}
    if {[catch {source $rfile} err]} { utfa_die "bench results do not read: $err" $rfile }
    if {[catch {dict size $bench}] || ![dict exists $bench meta]} { utfa_die "bench results: `bench` is not a results dict" $rfile }
    foreach k {edges leak errors} {
        if {![dict exists $bench $k]} { utfa_die "bench results have no $k" $rfile }
    }
    if {![llength [dict get $bench edges]] || ![llength [dict get $bench leak]]} { utfa_die "bench results have no edges or no leakage" $rfile }
    foreach k {subckt corner} want [list $subckt $corner] {
        if {![dict exists $bench meta $k] || [dict get $bench meta $k] ne $want} {
            utfa_die "bench results have $k '[expr {[dict exists $bench meta $k] ? [dict get $bench meta $k] : ""}]', not $want" $rfile
        }
    }
    return $bench
}

lassign [bench_args $argv] cell opts
set rfile [file join [dict get $opts out] results.tcl]
if {[dict get $opts sim]} {
    set res [bench_simulate $cell $opts]
} else {
    set res [bench_results_file $rfile [dict get $opts subckt] [dict get $opts corner]]
}
if {![dict get $opts check]} {
    puts "bench [dict get $opts subckt] [dict get $opts corner]: simulated, results in $rfile"
    exit [expr {[llength [dict get $res errors]] ? 1 : 0}]
}
exit [vcheck::run $cell $opts $res]
