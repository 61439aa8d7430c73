# Independent bench (verify/): shares no code with the characterizer (flow/characterize.tcl,
# flow/ngspice.tcl, flow/liberty.tcl); of flow/ it uses only common.tcl (paths, spec, tool runners).
# Gate 8 checks: every Liberty entry type and every datasheet figure against the independent
# bench (verify/bench.tcl). Source after common.tcl and verify/lib.tcl.
#
# Tolerances, and why (each is far inside a factor of 2, so a halved or doubled entry fails):
# - delay/transition 15 % or 5 ps: the bench edge comes from real inverters (curved, with a tail)
#   and its slew is near but not at the table slew; the Liberty is read at the measured slew, the
#   rest is waveform shape (up to 7 % seen on utfa_ha_1 at ss).
# - rise/fall order: where the bench's rise and fall differ by more than 30 %, the Liberty must
#   order them the same way (a swapped rise/fall fails even where 15 % would not see it).
# - internal energy 15 % or 1 fJ: short-circuit energy depends on the driver's edge shape (an
#   output the edge leaves alone carries the datasheet load here and in characterization); the
#   states of a non-unate arc differ by several times, so min-for-max fails.
# - leakage 10 % or 1e-6 nW (1 fW, far above the gmin currents): the same DC operating point (gmin 1e-15, VPWR+VPB), only solver
#   differences remain; states differ by ~45 %, so a min-for-max state fails.
# - input capacitance: between 0.9 x the average and 1.1 x the largest over the input states.
#   The input charge over a full swing hardly depends on the edge shape (0.1 % seen), but it
#   depends on the other inputs (Miller, up to 40 %): a pin cap taken from the smallest state
#   is min-for-max and fails; the average or the largest passes.
# - the one re-simulated arc: the spec's arc_resim_rel / arc_resim_abs_ns. The bench's own active
#   driver, its load tuned until the pin slew is the datasheet slew within 1 %, at the datasheet
#   load; the Liberty is read at the measured slew. The pin slew must come within resim_slew_rel.
#   A Liberty characterized with ideal ramps can differ from it by more than 5 %: at the same
#   20-80 % slew the driver's edge has a longer tail (at ss its falling pin edge reaches 10 % 96 ps
#   after its 50 % point, the ramp 82 ps; 2 % at 161 ps, where the ramp is at 0 V after 102 ps),
#   and a gate whose switching lies in that tail is slower (utfa_ha_1 at ss: 5.4 % on A->SUM when B,
#   8 % on A->COUT fall, both through the hvt pMOS of its nand2); pass-transistor inputs add the
#   ramp's zero source resistance. A Liberty characterized with an active driver at the measured
#   pin slew should have neither difference, as far as its driver's edge is shaped like the bench's.

namespace eval ::vcheck {
    variable tol {
        delay_rel 0.15 delay_abs 0.005
        order_rel 0.30
        energy_rel 0.15 energy_abs 0.001
        leak_rel 0.10 leak_abs 1e-6
        cap_low 0.9 cap_high 1.1
        resim_slew_rel 0.01
    }
    variable rows {}
    variable fails 0
}

# Record one comparison row; LIB and BENCH in the same unit.
proc ::vcheck::row {what lib bench ok {note ""}} {
    variable rows; variable fails
    if {!$ok} { incr fails }
    lappend rows [list [expr {$ok ? "ok  " : "FAIL"}] $what $lib $bench $note]
}

proc ::vcheck::near {a b rel abs} {
    expr {abs($a - $b) <= max($rel * abs($b), $abs)}
}

# Bench cases (one per input edge and toggled output) for output OUT and input IN.
# Each: {side S dir INPUT-EDGE odir OUT-EDGE sense positive|negative slew delay trans energy drv}
proc ::vcheck::cases {res out in inst} {
    set vdd [dict get $res meta vdd]; set load [dict get $res meta load]
    set list {}
    foreach e [dict get $res edges] {
        if {[dict get $e input] ne $in} continue
        set m [dict get $e $inst]
        if {![dict exists $m outs $out]} continue
        set o [dict get $m outs $out]
        lappend list [dict create side [dict get $e side] dir [dict get $e dir] odir [dict get $o dir] \
            sense [expr {[dict get $e dir] eq [dict get $o dir] ? "positive_unate" : "negative_unate"}] \
            slew [dict get $m slew] delay [dict get $o delay] trans [dict get $o trans] \
            energy [edge_energy $res $e] drv [edge_driver_energy $res $e]]
    }
    return $list
}

# Internal energy of one output transition (pJ): the edge's supply energy less the energy into
# the loads of the outputs that rose (C V^2 each), shared equally among the outputs the edge
# switched, so that summing over output transitions counts the edge once.
proc ::vcheck::edge_energy {res e} {
    set vdd [dict get $res meta vdd]; set load [dict get $res meta load]
    set en [dict get $e e_supply]
    set outs [dict get $e d outs]
    dict for {o m} $outs {
        if {[dict get $m dir] eq "rise"} { set en [expr {$en - $load * $vdd * $vdd}] }
    }
    return [expr {$en / max(1, [dict size $outs])}]
}

# Driver energy of one output transition (pJ): the energy the driver draws from its supply to
# charge the pin, VDD x the charge the pin takes on a rising input edge (none on a falling one),
# shared like the internal energy among the outputs the edge switched.
proc ::vcheck::edge_driver_energy {res e} {
    if {[dict get $e dir] ne "rise"} { return 0.0 }
    set vdd [dict get $res meta vdd]
    return [expr {[dict get $e cin] * $vdd * $vdd / max(1, [dict size [dict get $e d outs]])}]
}

# Does the Liberty group with WHEN (may be "") cover side state SIDE?
proc ::vcheck::covers {when side in} {
    if {$when eq ""} { return 1 }
    return [vlib::eval_bool $when [dict merge $side [list $in 0]]]
}

proc ::vcheck::run {cell opts res} {
    variable rows; variable fails
    set meta [dict get $res meta]
    foreach err [dict get $res errors] { row "function" - - 0 $err }
    set lib [vlib::load [dict get $opts lib] [dict get $meta subckt]]
    check_timing $lib $res
    check_power $lib $res
    check_leakage $lib $res
    check_caps $lib $res
    check_resim $lib $res
    if {[dict get $opts datasheet] ne ""} { vds::check [dict get $opts datasheet] $res }
    puts "bench [dict get $meta subckt] [dict get $meta corner] vs [dict get $opts lib]"
    puts [format "%-4s  %-52s %12s %12s  %s" "" "entry" "liberty" "bench" ""]
    foreach r $rows {
        lassign $r st what l b note
        set fl [expr {[string is double -strict $l] ? [format %.6g $l] : $l}]
        set fb [expr {[string is double -strict $b] ? [format %.6g $b] : $b}]
        puts [format "%-4s  %-52s %12s %12s  %s" $st $what $fl $fb $note]
    }
    puts "[llength $rows] checks, $fails failed"
    return [expr {$fails ? 1 : 0}]
}

# Output pins of the Liberty cell, as {name group}.
proc ::vcheck::outputs {lib} {
    set out {}
    foreach p [vlib::groups [dict get $lib cell] pin] {
        if {[vlib::attr $p direction] eq "output"} { lappend out [lindex $p 2] $p }
    }
    return $out
}

# The name of timing group TG of output OUT (PIN) in the rows: IN->OUT, with its `when`; a group
# without `when` beside another of the same input (the two senses of a worst-state arc) adds its sense.
proc ::vcheck::group_name {pin out tg} {
    set in [vlib::attr $tg related_pin]; set when [vlib::attr $tg when]
    if {$when ne ""} { return "$in->$out when $when" }
    set n 0
    foreach g [vlib::groups $pin timing] {
        if {[vlib::attr $g related_pin] eq $in && [vlib::attr $g when] eq ""} { incr n }
    }
    expr {$n > 1 ? "$in->$out [vlib::attr $tg timing_sense non_unate]" : "$in->$out"}
}

# Senses of the groups without `when` of PIN for input IN.
proc ::vcheck::plain_senses {pin in} {
    lmap g [vlib::groups $pin timing] {
        if {[vlib::attr $g related_pin] eq $in && [vlib::attr $g when] eq ""} { vlib::attr $g timing_sense non_unate } else continue
    }
}

# Timing: sense, coverage, and delay/transition per group and edge against the bench.
proc ::vcheck::check_timing {lib res} {
    variable tol
    set tu [dict get $lib units time]; set cu [dict get $lib units cap]
    set load [expr {[dict get $res meta load] / $cu}]
    foreach {out pin} [outputs $lib] {
        set covered {}
        foreach tg [vlib::groups $pin timing] {
            set in [vlib::attr $tg related_pin]; set when [vlib::attr $tg when]
            set sense [vlib::attr $tg timing_sense non_unate]
            set all [lmap c [cases $res $out $in d] { if {[covers $when [dict get $c side] $in]} { set c } else continue }]
            set name [group_name $pin $out $tg]
            set seen [lsort -unique [lmap c $all { dict get $c sense }]]
            if {![llength $all]} { row "arc $name" $sense none 0 "no bench edge of $out from $in here"; continue }
            # the sense: a when-group is one state, so its sense is exact; a group without when
            # must at least be seen (the kit splits a non-unate arc into a positive and a negative
            # group), and be the only group without when of its input with that sense
            set want [expr {[llength $seen] > 1 ? "non_unate" : [lindex $seen 0]}]
            set twice [expr {$when eq "" && [llength [lsearch -all -exact [plain_senses $pin $in] $sense]] > 1}]
            set ok [expr {($sense eq $want || ($when eq "" && $sense in $seen)) && !$twice}]
            row "timing_sense $name" $sense $want $ok [expr {$twice ? "two groups without when of this sense" : ""}]
            if {!$ok} continue
            set mine [lmap c $all { if {$sense eq "non_unate" || [dict get $c sense] eq $sense} { set c } else continue }]
            foreach c $mine { lappend covered [list [dict get $c side] [dict get $c dir]] }
            foreach edge {rise fall} {
                set cs [lmap c $mine { if {[dict get $c odir] eq $edge} { set c } else continue }]
                if {![llength $cs]} continue
                set vals {}
                foreach kind [list cell_$edge ${edge}_transition] key {delay trans} {
                    set tab [lindex [vlib::groups $tg $kind] 0]
                    if {$tab eq ""} { row "$kind $name" missing - 0; continue }
                    set t [vlib::table $lib $tab]
                    # the table is the worst over its states: compare worst with worst
                    set lv [tcl::mathfunc::max {*}[lmap c $cs { expr {[vlib::lookup $t [expr {[dict get $c slew] / $tu}] $load] * $tu} }]]
                    set bv [tcl::mathfunc::max {*}[lmap c $cs { dict get $c $key }]]
                    row "$kind $name" $lv $bv [near $lv $bv [dict get $tol delay_rel] [dict get $tol delay_abs]] "ns"
                    dict set vals $key $lv $bv
                }
                if {$when eq "" && [llength $cs] > 1} { check_worst_state $lib $tg $name $edge $cs $load }
                dict set order $edge $vals
            }
            # rise/fall order where the bench sees a clear difference
            if {[info exists order] && [dict exists $order rise] && [dict exists $order fall]} {
                foreach key {delay trans} {
                    if {![dict exists $order rise $key] || ![dict exists $order fall $key]} continue
                    lassign [dict get $order rise $key] lr br
                    lassign [dict get $order fall $key] lf bf
                    if {abs($br - $bf) > [dict get $tol order_rel] * max($br, $bf)} {
                        row "rise/fall order $key $name" [expr {$lr > $lf ? "rise" : "fall"}] \
                            [expr {$br > $bf ? "rise" : "fall"}] [expr {($lr > $lf) == ($br > $bf)}] "slower edge"
                    }
                }
            }
            unset -nocomplain order
        }
        # every bench edge of this output must be described by some group
        foreach in [dict get $res meta inputs] {
            foreach c [cases $res $out $in d] {
                if {[list [dict get $c side] [dict get $c dir]] ni $covered} {
                    row "arc $in->$out side [dict get $c side] input [dict get $c dir]" none [dict get $c sense] 0 "no Liberty group"
                }
            }
        }
    }
}

# A group without `when` over several side states (a worst-state table): no state on the bench is
# slower than the Liberty's table, read at that state's slew, by more than the delay tolerance.
# One row per group and output edge, naming the bench's slowest state (and any state that fails).
proc ::vcheck::check_worst_state {lib tg name edge cs load} {
    variable tol
    set tu [dict get $lib units time]
    set t [vlib::table $lib [lindex [vlib::groups $tg cell_$edge] 0]]
    set slow ""; set bad {}
    foreach c $cs {
        set lv [expr {[vlib::lookup $t [expr {[dict get $c slew] / $tu}] $load] * $tu}]
        set bv [dict get $c delay]
        if {$slow eq "" || $bv > [lindex $slow 1]} { set slow [list $lv $bv [dict get $c side]] }
        if {$bv - $lv > max([dict get $tol delay_rel] * $bv, [dict get $tol delay_abs])} { lappend bad [state_text [dict get $c side]] }
    }
    lassign $slow lv bv side
    set note "ns, slowest of [llength $cs] states: [state_text $side][expr {[llength $bad] ? "; slower than the table: [join $bad {, }]" : ""}]"
    row "worst state cell_$edge $name" $lv $bv [expr {![llength $bad]}] $note
}

# A side state {pin value ...} as a Liberty condition.
proc ::vcheck::state_text {side} { join [lmap {p v} $side { expr {$v ? $p : "!$p"} }] & }

# Internal power per group and edge: Liberty energy (cap x volt^2 units) vs the bench edge energy.
proc ::vcheck::check_power {lib res} {
    variable tol
    set eu [expr {[dict get $lib units cap] * [dict get $lib units volt] ** 2}]
    set tu [dict get $lib units time]
    set load [expr {[dict get $res meta load] / [dict get $lib units cap]}]
    foreach {out pin} [outputs $lib] {
        set n 0
        foreach pg [vlib::groups $pin internal_power] {
            set in [vlib::attr $pg related_pin]; set when [vlib::attr $pg when]
            set name "$in->$out[expr {$when eq "" ? "" : " when $when"}]"
            set all [lmap c [cases $res $out $in d] { if {[covers $when [dict get $c side] $in]} { set c } else continue }]
            foreach edge {rise fall} {
                set tab [lindex [vlib::groups $pg ${edge}_power] 0]
                set cs [lmap c $all { if {[dict get $c odir] eq $edge} { set c } else continue }]
                if {![llength $cs]} continue
                # the bench sees this output edge: a group without its table is a failure, not a skip
                if {$tab eq ""} { row "${edge}_power $name" missing - 0 "no ${edge}_power table"; incr n; continue }
                set t [vlib::table $lib $tab]
                set lv [tcl::mathfunc::max {*}[lmap c $cs { expr {[vlib::lookup $t [expr {[dict get $c slew] / $tu}] $load] * $eu} }]]
                set bv [tcl::mathfunc::max {*}[lmap c $cs { dict get $c energy }]]
                row "${edge}_power $name" $lv $bv [near $lv $bv [dict get $tol energy_rel] [dict get $tol energy_abs]] "pJ"
                incr n
            }
        }
        if {!$n} { row "internal_power of $out" none - 0 "no internal power entry" }
    }
}

# Leakage per state and the cell's (average over states) against the bench.
proc ::vcheck::check_leakage {lib res} {
    variable tol
    set lu [dict get $lib units leak]
    set cell [dict get $lib cell]
    set bench [dict get $res leak]
    set done {}
    foreach lg [vlib::groups $cell leakage_power] {
        set when [vlib::attr $lg when]; set v [expr {[vlib::attr $lg value] * $lu}]
        set st [lmap b $bench { if {[vlib::eval_bool $when [dict get $b state]]} { set b } else continue }]
        if {![llength $st]} { row "leakage when $when" $v none 0 "no input state"; continue }
        set bv [tcl::mathfunc::max {*}[lmap b $st { dict get $b power }]]
        foreach b $st { lappend done [dict get $b state] }
        row "leakage_power when $when" $v $bv [near $v $bv [dict get $tol leak_rel] [dict get $tol leak_abs]] "nW"
    }
    foreach b $bench {
        if {[dict get $b state] ni $done} { row "leakage state [dict get $b state]" none [dict get $b power] 0 "no leakage_power group" }
    }
    set avg [expr {[tcl::mathop::+ {*}[lmap b $bench { dict get $b power }]] / [llength $bench]}]
    set cl [vlib::attr $cell cell_leakage_power]
    if {$cl eq ""} { row "cell_leakage_power" none $avg 0; return }
    set cl [expr {$cl * $lu}]
    row "cell_leakage_power (average of states)" $cl $avg [near $cl $avg [dict get $tol leak_rel] [dict get $tol leak_abs]] "nW"
}

# Input pin capacitance (and rise/fall capacitance if given) against the bench's input charge.
proc ::vcheck::check_caps {lib res} {
    variable tol
    set cu [dict get $lib units cap]
    foreach p [vlib::groups [dict get $lib cell] pin] {
        if {[vlib::attr $p direction] ne "input"} continue
        set in [lindex $p 2]
        set es [lmap e [dict get $res edges] { if {[dict get $e input] eq $in} { set e } else continue }]
        foreach attr {capacitance rise_capacitance fall_capacitance} dirs {{rise fall} rise fall} {
            set v [vlib::attr $p $attr]
            if {$v eq ""} {
                if {$attr eq "capacitance"} { row "capacitance $in" none - 0 }
                continue
            }
            set cs [lmap e $es { if {[dict get $e dir] in $dirs} { dict get $e cin } else continue }]
            set avg [expr {[tcl::mathop::+ {*}$cs] / [llength $cs]}]
            set lo [expr {[dict get $tol cap_low] * $avg}]
            set hi [expr {[dict get $tol cap_high] * [tcl::mathfunc::max {*}$cs]}]
            set v [expr {$v * $cu}]
            row "$attr $in" $v [format "%.4g..%.4g" $lo $hi] [expr {$v >= $lo && $v <= $hi}] "pF, states [format %.4g [tcl::mathfunc::min {*}$cs]]..[format %.4g [tcl::mathfunc::max {*}$cs]]"
        }
    }
}

# The re-simulated arc (verify/bench.tcl resim_tune): the bench's own driver, its load tuned so
# that the pin slew is the datasheet slew (within resim_slew_rel) at the datasheet load,
# against the Liberty group that covers the bench's state with its sense, read at the measured
# slew and load, at the spec's arc_resim_rel / arc_resim_abs_ns. Each input edge has its own
# state (the slowest of its output edge, and for the transition the largest transition's where
# that is another: verify/bench.tcl resim_arc), so a worst-state group is compared with the state
# of each table; a `when` group, one state, with the slowest state's run on both. The arc was chosen by the bench, not from the Liberty, so a damaged Liberty
# cannot steer the check away from it.
proc ::vcheck::check_resim {lib res} {
    set tag "resim (active driver)"
    if {![dict exists $res resim]} { row $tag none - 0 "no re-simulated arc in the bench results"; return }
    set rs [dict get $res resim]
    set rel [spec tolerances arc_resim_rel]; set abs [spec tolerances arc_resim_abs_ns]
    variable tol
    set srel [dict get $tol resim_slew_rel]
    set tu [dict get $lib units time]
    set load [expr {[dict get $rs load] / [dict get $lib units cap]}]
    dict with rs {}
    dict for {k run} $runs {
        set s [dict get $edges $k slew]
        row "$tag pin slew $in [string map {_trans { (largest transition)}} $k]" $slew $s [near $s $slew $srel 0] "ns, driver load [format %.4g [expr {[dict get $edges $k cx] * 1e3}]] fF"
    }
    set pin [dict get [outputs $lib] $out]
    set named {}
    dict for {k run} $runs {
        set m [dict get $edges $k]
        set d [dict get $run dir]
        set state [state_text [dict get $run side]]
        lassign [resim_group $pin $in [dict get $run side] $sense] tg cover
        if {$cover eq ""} { row "$tag arc $in->$out at $state" none $sense 0 "no Liberty timing group covers the state"; continue }
        set g [expr {$tg eq "" ? [lindex $cover 0] : $tg}]
        set name [group_name $pin $out $g]
        if {$name ni $named} {
            lappend named $name
            row "$tag timing_sense $name" [vlib::attr $g timing_sense non_unate] $sense [expr {$tg ne ""}] "state $state"
        }
        if {$tg eq "" || ![dict exists $m outs $out]} continue
        set o [dict get $m outs $out]
        set edge [dict get $o dir]
        # a `when` group is one state: its transition is that of the slowest state's run; the
        # largest-transition run is for a group over several states (a worst-state table)
        set kinds [dict get $run kinds]
        if {[vlib::attr $tg when] ne ""} { set kinds [expr {"delay" in $kinds ? {delay trans} : {}}] }
        foreach kind [list cell_$edge ${edge}_transition] key {delay trans} {
            if {$key ni $kinds} continue
            set tab [lindex [vlib::groups $tg $kind] 0]
            if {$tab eq ""} { row "$tag $kind $name" missing - 0; continue }
            set lv [expr {[vlib::lookup [vlib::table $lib $tab] [expr {[dict get $m slew] / $tu}] $load] * $tu}]
            set bv [dict get $o $key]
            row "$tag $kind $name" $lv $bv [near $lv $bv $rel $abs] "ns, input $d at [format %.4g [expr {[dict get $m slew] * 1e3}]] ps, state $state"
        }
    }
}

# Of the timing groups of PIN from IN, those covering side state SIDE and the one of them with
# SENSE (or non_unate): {group covering}, group "" if none has the sense.
proc ::vcheck::resim_group {pin in side sense} {
    set cover [lmap tg [vlib::groups $pin timing] {
        if {[vlib::attr $tg related_pin] eq $in && [covers [vlib::attr $tg when] $side $in]} { set tg } else continue }]
    foreach g $cover { if {[vlib::attr $g timing_sense non_unate] in [list $sense non_unate]} { return [list $g $cover] } }
    return [list "" $cover]
}

# The Liberty timing group the re-simulated arc is compared with on input edge D (default: the
# edge that makes the output rise), or "" (for the tests).
proc ::vcheck::resim_group_of {lib res {d ""}} {
    set rs [dict get $res resim]
    if {$d eq ""} {
        foreach d {rise fall} { if {[dict get $rs edges $d outs [dict get $rs out] dir] eq "rise"} break }
    }
    set pin [dict get [outputs $lib] [dict get $rs out]]
    lindex [resim_group $pin [dict get $rs in] [dict get $rs sides $d] [dict get $rs sense]] 0
}
