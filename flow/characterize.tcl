#!/usr/bin/env tclsh
# Characterizer: its Liberty is checked by the independent bench in verify/, which shares no code with it.
# Characterize one cell at one corner in ONE ngspice session:
#   tclsh flow/characterize.tcl CELL ?-corner tt? ?-netlist PATH? ?-func PATH? ?-out FILE?
# Writes a Tcl dict (FILE, default build/char/CORNER/CELL.char.tcl) that flow/liberty.tcl reads:
# leakage per input state, input pin caps, and per timing group 7x7 delay, transition and
# internal-energy tables. Arcs and unateness come from the cell's function, not from a list.
# Exit 0 = done, 1 = a simulation or measurement failed, 2 = bad input.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] ngspice.tcl]

# ---- the function: arcs and their sense -------------------------------------------

# Evaluate a Liberty function string (Tcl expr syntax on 0/1) with VALUES (dict pin -> 0/1).
proc func_eval {f values} {
    set e [regsub -all {\m([A-Za-z_][A-Za-z0-9_]*)\M} $f {[dict get $values \1]}]
    return [expr [subst $e]]
}

# Every 0/1 state of PINS as a list of dicts, first pin most significant.
proc all_states {pins} {
    set out {}
    set n [llength $pins]
    for {set i 0} {$i < (1 << $n)} {incr i} {
        set s [dict create]
        for {set k 0} {$k < $n} {incr k} {
            dict set s [lindex $pins $k] [expr {($i >> ($n - 1 - $k)) & 1}]
        }
        lappend out $s
    }
    return $out
}

# Full input state in input order: SIDE plus IN=V.
proc in_state {inputs side in v} {
    set s [dict create]
    foreach p $inputs { dict set s $p [expr {$p eq $in ? $v : [dict get $side $p]}] }
    return $s
}

# Liberty `when` and SDF condition for a state dict.
proc state_when {state} {
    set t {}
    dict for {p v} $state { lappend t [expr {$v ? $p : "!$p"}] }
    return [join $t &]
}
proc state_sdf {state} {
    set t {}
    dict for {p v} $state { lappend t "$p == 1'b$v" }
    return [join $t " && "]
}

# Timing groups: one per (input, output, side-input state) where toggling the input toggles
# the output. An arc with one sensitizing state gets no `when`; with several (e.g. SUM = A^B),
# every state is its own group with `when`/`sdf_cond` and its own sense.
proc cell_groups {inputs functions} {
    set groups {}
    foreach out [dict keys $functions] {
        set f [dict get $functions $out]
        foreach in $inputs {
            set side [lsearch -all -inline -exact -not $inputs $in]
            set found {}
            foreach s [all_states $side] {
                set lo [func_eval $f [dict merge $s [dict create $in 0]]]
                set hi [func_eval $f [dict merge $s [dict create $in 1]]]
                if {$lo == $hi} continue
                lappend found [dict create input $in output $out side $s \
                    sense [expr {$hi ? "positive_unate" : "negative_unate"}]]
            }
            foreach g $found {
                if {[llength $found] > 1} {
                    dict set g when [state_when [dict get $g side]]
                    dict set g sdf_cond [state_sdf [dict get $g side]]
                }
                lappend groups $g
            }
        }
    }
    return $groups
}

# ---- the deck --------------------------------------------------------------------

# Time after the input ramp that lets the output settle: a fixed part plus a load term (ns).
# The deck checks the output really settled; raise these only if that check fires.
proc settle_ns {load_pf vdd} { expr {(1.0 + 80.0 * $load_pf) * 1.8 / $vdd} }

proc src {pin} { return "vin_$pin" }

# Netlist part: models, cell, supplies, one source per input, one load per output.
proc deck_netlist {corner cell subckt ports inputs outputs vdd cmin} {
    set d [ngs_header $corner]\n$subckt\n
    append d "VVPWR VPWR 0 $vdd\nVVPB VPB 0 $vdd\nVVGND VGND 0 0\nVVNB VNB 0 0\n"
    foreach p $inputs  { append d "[src $p] $p 0 dc 0 pulse(0 0 0 1n 1n 1n 2n)\n" }
    foreach p $outputs { append d "cl_$p $p 0 [ngs_num [expr {$cmin * 1e-12}]]\n" }
    append d "X1 [join $ports] $cell\n"
    return $d
}

# Control lines for the leakage of every input state (DC operating points).
proc deck_leakage {inputs vdd} {
    set c {}
    set k 0
    foreach s [all_states $inputs] {
        dict for {p v} $s { lappend c "alter [src $p] dc = [expr {$v * $vdd}]" }
        lappend c "op" "let lk = i(vvpwr) + i(vvpb)" "echo R leak$k \$&lk" "destroy all"
        incr k
    }
    return $c
}

# Control lines for one transient: input rises then falls, every output it toggles (the groups
# GS, a list of {index group}, all of one input and side state) carries LOAD; measure both edges
# of each. One line per group, key gG_S_L. Fields: d1 t1 d2 t2 (delays/transitions, s), e1 e2
# (supply charge, C), v1 v2 (output just before the fall and at the end), q1 q2 (input charge),
# w1 w2 (windows). One transient serves all the outputs an edge switches.
proc deck_point {gs si ci slew load vdd cmin} {
    set in [dict get [lindex $gs 0 1] input]
    set ramp [expr {$slew / 0.6 * 1e-9}]
    set half [expr {$ramp + [settle_ns $load $vdd] * 1e-9}]
    set td 0.1e-9
    set t2 [expr {$td + $half}]; set tstop [expr {$td + 2 * $half}]
    # max step: 1/25 of an estimate of the output edge (load-bound, or a tenth of a slow ramp);
    # checked against a 0.2 ps reference run: within 0.1 % on corner and centre points
    set edge [expr {max(0.1 * $ramp, (0.02 + 8.0 * $load) * 1e-9)}]
    set tmax [expr {max(1e-12, min(50e-12, $edge / 25.0))}]
    set vh [expr {$vdd / 2.0}]; set v2 [expr {0.2 * $vdd}]; set v8 [expr {0.8 * $vdd}]
    set c {}
    lappend c "alter [src $in] dc = 0"
    lappend c "alter [src $in] pulse = \[ 0 $vdd [ngs_num $td] [ngs_num $ramp] [ngs_num $ramp] [ngs_num [expr {$half - $ramp}]] [ngs_num [expr {4 * $tstop}]] \]"
    foreach ig $gs { lappend c "alter cl_[dict get [lindex $ig 1] output] = [ngs_num [expr {$load * 1e-12}]]" }
    lappend c "tran [ngs_num [expr {$tmax}]] [ngs_num $tstop] 0 [ngs_num $tmax]"
    set w1 [list [ngs_num $td] [ngs_num $t2]]; set w2 [list [ngs_num $t2] [ngs_num $tstop]]
    foreach {n w} [list 1 $w1 2 $w2] {
        lassign $w a b
        lappend c "meas tran p$n integ i(vvpwr) from=$a to=$b" "meas tran b$n integ i(vvpb) from=$a to=$b"
        lappend c "let e$n = p$n + b$n"
        lappend c "meas tran q$n integ i([src $in]) from=$a to=$b"
    }
    lappend c "let w1 = [lindex $w1 1] - [lindex $w1 0]" "let w2 = [lindex $w2 1] - [lindex $w2 0]"
    foreach ig $gs {
        lassign $ig gi g
        set out [dict get $g output]
        set up [expr {[dict get $g sense] eq "positive_unate" ? "rise" : "fall"}]
        set dn [expr {$up eq "rise" ? "fall" : "rise"}]
        foreach {n edge_in edge_out from} [list 1 rise $up 0 2 fall $dn [ngs_num $t2]] {
            lappend c "meas tran d$n trig v($in) val=$vh td=$from $edge_in=1 targ v($out) val=$vh td=$from $edge_out=1"
            if {$edge_out eq "rise"} {
                lappend c "meas tran t$n trig v($out) val=$v2 td=$from rise=1 targ v($out) val=$v8 td=$from rise=1"
            } else {
                lappend c "meas tran t$n trig v($out) val=$v8 td=$from fall=1 targ v($out) val=$v2 td=$from fall=1"
            }
        }
        lappend c "meas tran v1 find v($out) at=[ngs_num $t2]" "meas tran v2 find v($out) at=[ngs_num [expr {$tstop - 1e-12}]]"
        lappend c "echo R g${gi}_${si}_$ci \$&d1 \$&t1 \$&d2 \$&t2 \$&e1 \$&e2 \$&v1 \$&v2 \$&q1 \$&q2 \$&w1 \$&w2"
    }
    lappend c "destroy all"
    foreach ig $gs { lappend c "alter cl_[dict get [lindex $ig 1] output] = [ngs_num [expr {$cmin * 1e-12}]]" }
    return $c
}

# The groups by stimulus (input and side state): {index group} lists, in group order.
proc stimuli {groups} {
    set st [dict create]
    set gi 0
    foreach g $groups {
        dict lappend st [list [dict get $g input] [dict get $g side]] [list $gi $g]
        incr gi
    }
    return [dict values $st]
}

# Side inputs of a group held at their state (a flat pulse is a constant).
proc deck_side {g vdd} {
    set c {}
    dict for {p v} [dict get $g side] {
        set x [expr {$v * $vdd}]
        lappend c "alter [src $p] dc = $x"
        lappend c "alter [src $p] pulse = \[ $x $x 0 1e-09 1e-09 1e-09 2e-09 \]"
    }
    return $c
}

# ---- results ---------------------------------------------------------------------

# Output values after the input rises and after it falls must be the rails (settled, right sense).
proc check_settled {key g vals vdd} {
    lassign [lrange $vals 6 7] v1 v2
    set hi [expr {[dict get $g sense] eq "positive_unate"}]
    set want1 [expr {$hi ? $vdd : 0.0}]; set want2 [expr {$hi ? 0.0 : $vdd}]
    foreach v [list $v1 $v2] w [list $want1 $want2] {
        if {abs($v - $w) > 0.02 * $vdd} {
            error "point $key: output [dict get $g output] at $v V, expected $w V (not settled or wrong sense)"
        }
    }
}

proc main {argv} {
    if {![llength $argv]} { utfa_die "usage: characterize.tcl CELL ?-corner C? ?-netlist F? ?-func F? ?-out F?" }
    set cell [lindex $argv 0]
    set src [utfa_cellsrc $cell]
    set opt [dict create -corner tt -netlist [file join [utfa_celldir $cell] $cell.pex.spice] \
        -func [file join $src $cell.func.tcl] -out ""]
    foreach {k v} [lrange $argv 1 end] {
        if {![dict exists $opt $k]} { utfa_die "unknown option $k" }
        dict set opt $k $v
    }
    set corner [dict get $opt -corner]
    if {![dict exists [spec corners] $corner]} { utfa_die "unknown corner $corner" }
    set out [dict get $opt -out]
    if {$out eq ""} { set out [file join $::utfa::build char $corner $cell.char.tcl] }
    set vdd [spec corners $corner vdd]
    set slews [spec liberty slew_index]; set loads [spec liberty load_index]
    set cmin [lindex $loads 0]

    set cell_func {}
    source [dict get $opt -func]
    if {![dict exists $cell_func $cell]} { utfa_die "no cell_func $cell" [dict get $opt -func] }
    set cf [dict get $cell_func $cell]
    set inputs [dict get $cf inputs]; set outputs [dict get $cf outputs]
    set functions [dict get $cf functions]
    lassign [ngs_subckt [dict get $opt -netlist] $cell] subckt ports
    foreach p [concat $inputs $outputs VGND VNB VPB VPWR] {
        if {$p ni $ports} { utfa_die "subckt $cell has no port $p (ports: $ports)" [dict get $opt -netlist] }
    }
    set groups [cell_groups $inputs $functions]

    # one deck: leakage, then every group x slew x load
    set ctl [list "set noaskquit"]
    lappend ctl {*}[deck_leakage $inputs $vdd]
    foreach gs [stimuli $groups] {
        set g [lindex $gs 0 1]
        lappend ctl {*}[deck_side $g $vdd]
        for {set si 0} {$si < [llength $slews]} {incr si} {
            for {set ci 0} {$ci < [llength $loads]} {incr ci} {
                lappend ctl {*}[deck_point $gs $si $ci [lindex $slews $si] [lindex $loads $ci] $vdd $cmin]
            }
        }
        lappend ctl "alter [src [dict get $g input]] pulse = \[ 0 0 0 1e-09 1e-09 1e-09 2e-09 \]"
    }
    set deck [deck_netlist $corner $cell $subckt $ports $inputs $outputs $vdd $cmin]
    append deck ".control\n[join $ctl \n]\n.endc\n.end\n"
    set dir [file join [file dirname $out] $cell.run]
    file delete -force $dir
    if {[catch {ngs_run $dir $cell $deck} text]} { puts stderr "utfa: $text"; exit 1 }
    set log [file join $dir $cell.log]
    if {[catch {ngs_results $text $log} res]} { puts stderr "utfa: $res"; exit 1 }

    # leakage (nW), both supplies counted
    set leak {}; set k 0
    foreach s [all_states $inputs] {
        if {![dict exists $res leak$k]} { puts stderr "utfa: no leakage result $k in $log"; exit 1 }
        set i [lindex [dict get $res leak$k] 0]
        lappend leak [list [state_when $s] [expr {-$i * $vdd * 1e9}]]
        dict set pleak [state_when $s] [expr {-$i * $vdd}]
        incr k
    }

    # tables; internal energy (pJ) = supply energy - energy into rising output loads - leakage
    set gout {}; set caps [dict create]
    set ds [lsearch -exact -real $slews [spec datasheet_point input_slew]]
    set dl [lsearch -exact -real $loads [spec datasheet_point load]]
    set gi 0
    foreach g $groups {
        set in [dict get $g input]; set o [dict get $g output]
        set pos [expr {[dict get $g sense] eq "positive_unate"}]
        foreach t {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} { set tab($t) {} }
        for {set si 0} {$si < [llength $slews]} {incr si} {
            for {set ci 0} {$ci < [llength $loads]} {incr ci} {
                set key g${gi}_${si}_$ci
                if {![dict exists $res $key]} { puts stderr "utfa: no result $key in $log"; exit 1 }
                set v [dict get $res $key]
                if {[llength $v] != 12} { puts stderr "utfa: point $key: [llength $v] of 12 results ($log)"; exit 1 }
                if {[catch {check_settled $key $g $v $vdd} err]} { puts stderr "utfa: $err ($log)"; exit 1 }
                lassign $v d1 t1 d2 t2 e1 e2 v1 v2 q1 q2 w1 w2
                set c [expr {[lindex $loads $ci] * 1e-12}]
                # states before/after each input edge: which outputs rose, and leakage after
                set s0 [in_state $inputs [dict get $g side] $in 0]
                set s1 [in_state $inputs [dict get $g side] $in 1]
                # An edge that switches several outputs shares its energy equally among
                # their arcs, so summing internal power over output transitions counts it once.
                set en {}
                foreach {sa sb e w} [list $s0 $s1 $e1 $w1 $s1 $s0 $e2 $w2] {
                    set eint [expr {-$e * $vdd - [dict get $pleak [state_when $sb]] * $w}]
                    set nsw 0
                    foreach p $outputs {
                        set f [dict get $functions $p]
                        if {[func_eval $f $sa] != [func_eval $f $sb]} { incr nsw }
                        # every output the edge switches carries the point's load
                        if {![func_eval $f $sa] && [func_eval $f $sb]} {
                            set eint [expr {$eint - $c * $vdd * $vdd}]
                        }
                    }
                    lappend en [expr {$eint / max(1, $nsw) * 1e12}]
                }
                lassign $en ea eb
                # edge 1 = output rises for a positive arc, falls for a negative one
                set r [expr {$pos ? [list $d1 $t1 $ea] : [list $d2 $t2 $eb]}]
                set f [expr {$pos ? [list $d2 $t2 $eb] : [list $d1 $t1 $ea]}]
                lappend tab(cell_rise) [expr {[lindex $r 0] * 1e9}]
                lappend tab(rise_transition) [expr {[lindex $r 1] * 1e9}]
                lappend tab(rise_power) [lindex $r 2]
                lappend tab(cell_fall) [expr {[lindex $f 0] * 1e9}]
                lappend tab(fall_transition) [expr {[lindex $f 1] * 1e9}]
                lappend tab(fall_power) [lindex $f 2]
                # input capacitance: the largest over the side-input states (every group)
                if {$si == $ds && $ci == $dl} {
                    foreach {edge q} [list rise $q1 fall $q2] {
                        set cq [expr {abs($q) / $vdd * 1e12}]
                        if {![dict exists $caps $in $edge] || $cq > [dict get $caps $in $edge]} {
                            dict set caps $in $edge $cq
                        }
                    }
                }
            }
        }
        foreach t [array names tab] { dict set g $t $tab($t) }
        lappend gout $g
        incr gi
    }
    set d [dict create cell $cell corner $corner vdd $vdd \
        temperature [spec corners $corner temperature] netlist [file normalize [dict get $opt -netlist]] \
        inputs $inputs outputs $outputs functions $functions slews $slews loads $loads \
        leakage $leak caps $caps groups $gout]
    utfa_write $out "# characterization of $cell at $corner (flow/characterize.tcl)\nset char [list $d]\n"
    puts "characterized $cell at $corner: [llength $groups] groups, [expr {[llength $groups] * [llength $slews] * [llength $loads]}] points -> $out"
}

# Sourced by other scripts for its procs; run as a script it characterizes.
if {[file normalize [info script]] eq [file normalize $::argv0]} { main $argv }
