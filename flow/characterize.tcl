#!/usr/bin/env tclsh
# Characterizer: its Liberty is checked by the independent bench in verify/, which shares no code with it.
# Characterize one cell at one corner: the grid's stimuli dealt round-robin to ngspice sessions
# run side by side, one per ::char_per_session (3) stimuli (a fixed split: the tables are the same on any machine; a
# worst-side-state cell first has one screening session):
#   tclsh flow/characterize.tcl CELL ?-corner tt? ?-netlist PATH? ?-driver PATH? ?-out FILE?
# The function is the cell's own (cells/CELL/CELL.func.tcl) and the settle time the logic check's
# swing data (build/cells/CELL/swing.CORNER.tcl, flow/simulate.tcl): every cell has both, so
# either missing or garbled is bad input, never "no settle time".
# Writes a Tcl dict (FILE, default build/char/CORNER/CELL.char.tcl) that flow/liberty.tcl reads:
# leakage per input state, input pin caps, and per timing group 7x7 delay, transition and
# internal-energy tables. Arcs and unateness come from the cell's function, not from a list.
# Exit 0 = done, 1 = a simulation or measurement failed, 2 = bad input.
#
# Method: every input is driven by an ACTIVE DRIVER, a kit cell, not an ideal source.
# - Per input: ideal ramp (0-100 % = index slew / 0.6) -> kit buffer (the cell named in the driver
#   calibration, sky130_fd_sc_hd__buf_8; flow/driver.tcl says why) -> wire capacitance Cw to ground
#   -> 0 V sense source -> cell pin. The drivers have their own supply, so the cell's energy is its
#   VPWR + VPB only, as with ideal sources; the pin current (a pass-transistor input draws from its
#   driver) is what the sense source sees.
# - Cw per corner and index slew comes from build/char/CORNER/driver.tcl (flow/driver.tcl: the
#   buffer, its input ramp at the index slew, into a 2 fF reference pin, reaches the index slew at
#   the pin, the mean of rise and fall; Cw = 0 where it cannot be that fast).
# - Each transient (per input and side state, index slew and load; the input rises, then falls)
#   measures per input edge the real 20-80 % slew AT THE PIN, the delays from the pin's 50 %
#   crossing, the output transitions, the cell's supply energy, and the pin charge through the
#   sense source.
# - Tables: the Liberty index stays the spec's slew_index, read as the slew at the pin. For each
#   group, load and edge, the 7 measured (pin slew, value) pairs give the table value at each
#   index slew by piecewise-linear interpolation in the measured pin slew, extrapolating the end
#   segments linearly beyond the measured range (expected at the fast end: a kit driver cannot
#   make 10 ps at ss). Input capacitance = |pin charge| / VDD, interpolated the same way at the
#   datasheet slew and load, the largest over side states. The measured pin-slew range is kept in
#   the dict (`pin_slew_range`), with per input edge the energy the driver supplies to the pin
#   (`driver_energy`: VDD x the charge into the pin; not in the Liberty).
# - Side states (function key `side_states`): `every` (default) gives every sensitizing state its
#   own timing group with `when`, all tabulated. `worst` (flow/worst.tcl) screens every stimulus at
#   the datasheet point in a first session, then tabulates only the worst states' stimuli in a
#   second; one timing group per (input, output, sense) and one internal_power per (input, output),
#   no `when`; input capacitance from the screening (every state, datasheet slew and load);
#   driver_energy and pin_slew_range from the tabulated stimuli.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] ngspice.tcl]
source [file join [file dirname [info script]] worst.tcl]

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

# Time after the input edge that lets the output settle: a fixed part plus a load term (ns),
# counted from the end of an ideal ramp, or where the driven pin comes within 10 % of the rail.
# The deck checks the output and the pin really settled; raise these only if that check fires.
# ::settle_extra (ns) is added where the cell's own logic check measured a slower settling at the
# datasheet load (a degraded pass node; see settle_extra).
set ::settle_extra 0.0
proc settle_ns {load_pf vdd} { expr {(1.0 + 80.0 * $load_pf) * 1.8 / $vdd + $::settle_extra} }

# Extra settle time (ns) from the swing data FILE of CELL's logic check (flow/simulate.tcl) at
# CORNER: 1.2 x its worst output settle, less what settle_ns already gives at the datasheet load.
# The logic check writes the file for every cell and corner, so a file that is missing, garbled
# or of another cell or corner is bad input: taking it as "no settle time" would silently shorten
# the windows of a cell with a slow pass node.
proc settle_extra {file cell corner vdd} {
    if {![file exists $file]} {
        utfa_die "no swing data of $cell at $corner (the logic check's settle time, flow/simulate.tcl): run the cell's logic check first" $file
    }
    set swing {}
    if {[catch {source $file} err]} { utfa_die "swing data does not read: $err" $file }
    if {[catch {dict size $swing}]} { utfa_die "swing data: `swing` is not a dict" $file }
    foreach k {cell corner worst_output_settle_ns} {
        if {![dict exists $swing $k]} { utfa_die "swing data has no $k" $file }
    }
    if {[dict get $swing cell] ne $cell || [dict get $swing corner] ne $corner} {
        utfa_die "swing data of [dict get $swing cell] at [dict get $swing corner], not $cell at $corner" $file
    }
    set w [dict get $swing worst_output_settle_ns]
    if {![string is double -strict $w] || $w < 0} { utfa_die "swing data: worst_output_settle_ns '$w' is not a time" $file }
    set base [expr {(1.0 + 80.0 * [spec datasheet_point load]) * 1.8 / $vdd}]
    return [expr {max(0.0, 1.2 * $w - $base)}]
}

# Per input P: the ideal ramp vin_P into the driver xdrv_P, whose output dr_P carries the wire
# capacitance cw_P and reaches the pin through the sense source vs_P.
proc src {pin} { return "vin_$pin" }
proc sense {pin} { return "vs_$pin" }

# Netlist part: models, cell, supplies, a driver per input, one load per output.
proc deck_netlist {corner cell subckt ports inputs outputs vdd cidle drv} {
    set d [ngs_header $corner]\n$subckt\n[ngs_kit_subckt [dict get $drv cell]]\n
    append d "VVPWR VPWR 0 $vdd\nVVPB VPB 0 $vdd\nVVGND VGND 0 0\nVVNB VNB 0 0\n"
    append d "VDRV vdrv 0 $vdd\n"
    foreach p $inputs {
        append d "[src $p] di_$p 0 dc 0 pulse(0 0 0 1n 1n 1n 2n)\n"
        append d "xdrv_$p di_$p 0 0 vdrv vdrv dr_$p [dict get $drv cell]\n"
        append d "cw_$p dr_$p 0 0\n[sense $p] dr_$p $p 0\n"
    }
    foreach p $outputs { append d "cl_$p $p 0 [ngs_num [expr {$cidle * 1e-12}]]\n" }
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
# of each. The driver's input ramp is the index slew SLEW and its wire capacitance CW (pF); PIN =
# {reach_rise reach_fall settle_rise settle_fall} (ns from the start of the driver's ramp until the
# pin is within 10 % and within 0.5 % of the rail; driver calibration). Each edge's window is the
# time the pin takes to come within 10 % of the rail (at least the ramp; for an ideal ramp its end)
# plus the output's settle time, and at least the pin's settle time. One line per group, key
# gG_S_L. Fields: d1 t1 d2 t2 (delays/transitions, s), e1 e2 (supply charge, C), v1 v2 (output
# just before the fall and at the end), q1 q2 (pin charge through the sense source), w1 w2
# (windows), s1 s2 (20-80 % slew at the pin, s), pa pb (pin just before the fall and at the end),
# r1 r2 (charge into the side-input pins, summed).
# Every input's wire carries the same CW (a side input's driver and wire hold it as in a block).
# One transient serves all the outputs an edge switches.
proc deck_point {gs si ci slew load vdd cidle cw pin} {
    set in [dict get [lindex $gs 0 1] input]
    set ramp [expr {$slew / 0.6 * 1e-9}]
    lassign $pin rr rf sr sf
    # a cell with a slow pass node (::settle_extra) counts from the pin's full settling: its
    # degraded level follows the pin's last millivolts
    lassign [lmap r [list $rr $rf] s [list $sr $sf] {
        set from [expr {$::settle_extra > 0 ? max($ramp, $r * 1e-9, $s * 1e-9) : max($ramp, $r * 1e-9)}]
        expr {max($from + [settle_ns $load $vdd] * 1e-9, $s * 1e-9)} }] half half2
    set td 0.1e-9
    set t2 [expr {$td + $half}]; set tstop [expr {$t2 + $half2}]
    set vh [expr {$vdd / 2.0}]; set v2 [expr {0.2 * $vdd}]; set v8 [expr {0.8 * $vdd}]
    set c {}
    lappend c "alter [src $in] dc = 0"
    foreach p [concat $in [dict keys [dict get [lindex $gs 0 1] side]]] {
        lappend c "alter cw_$p = [ngs_num [expr {$cw * 1e-12}]]"
    }
    lappend c "alter [src $in] pulse = \[ 0 $vdd [ngs_num $td] [ngs_num $ramp] [ngs_num $ramp] [ngs_num [expr {$half - $ramp}]] [ngs_num [expr {4 * $tstop}]] \]"
    foreach ig $gs { lappend c "alter cl_[dict get [lindex $ig 1] output] = [ngs_num [expr {$load * 1e-12}]]" }
    lappend c {*}[ngs_tran $tstop]
    set w1 [list [ngs_num $td] [ngs_num $t2]]; set w2 [list [ngs_num $t2] [ngs_num $tstop]]
    foreach {n w} [list 1 $w1 2 $w2] {
        lassign $w a b
        lappend c "meas tran p$n integ i(vvpwr) from=$a to=$b" "meas tran b$n integ i(vvpb) from=$a to=$b"
        lappend c "let e$n = p$n + b$n"
        lappend c "meas tran q$n integ i([sense $in]) from=$a to=$b"
        # the side inputs' drivers: a pass-transistor cell also draws from them
        set sum 0
        foreach p [dict keys [dict get [lindex $gs 0 1] side]] {
            lappend c "meas tran r${n}_$p integ i([sense $p]) from=$a to=$b"
            append sum " + r${n}_$p"
        }
        lappend c "let r$n = $sum"
    }
    lappend c "let w1 = [lindex $w1 1] - [lindex $w1 0]" "let w2 = [lindex $w2 1] - [lindex $w2 0]"
    lappend c "meas tran s1 trig v($in) val=$v2 td=[lindex $w1 0] rise=1 targ v($in) val=$v8 td=[lindex $w1 0] rise=1"
    lappend c "meas tran s2 trig v($in) val=$v8 td=[lindex $w2 0] fall=1 targ v($in) val=$v2 td=[lindex $w2 0] fall=1"
    lappend c "meas tran pa find v($in) at=[ngs_num $t2]" "meas tran pb find v($in) at=[ngs_num [expr {$tstop - 1e-12}]]"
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
        lappend c "echo R g${gi}_${si}_$ci \$&d1 \$&t1 \$&d2 \$&t2 \$&e1 \$&e2 \$&v1 \$&v2 \$&q1 \$&q2 \$&w1 \$&w2 \$&s1 \$&s2 \$&pa \$&pb \$&r1 \$&r2"
    }
    lappend c "destroy all"
    foreach ig $gs { lappend c "alter cl_[dict get [lindex $ig 1] output] = [ngs_num [expr {$cidle * 1e-12}]]" }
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

# Output values after the input rises and after it falls must be the rails (settled, right sense),
# and so must the input pin (its driver's tail inside the window).
proc check_settled {key g vals vdd} {
    lassign [lrange $vals 6 7] v1 v2
    lassign [lrange $vals 14 15] p1 p2
    set hi [expr {[dict get $g sense] eq "positive_unate"}]
    set want1 [expr {$hi ? $vdd : 0.0}]; set want2 [expr {$hi ? 0.0 : $vdd}]
    foreach v [list $v1 $v2] w [list $want1 $want2] {
        if {abs($v - $w) > 0.02 * $vdd} {
            error "point $key: output [dict get $g output] at $v V, expected $w V (not settled or wrong sense)"
        }
    }
    foreach v [list $p1 $p2] w [list $vdd 0.0] {
        if {abs($v - $w) > 0.02 * $vdd} {
            error "point $key: input [dict get $g input] at $v V, expected $w V (its driver not settled)"
        }
    }
}

# Value at X of the piecewise-linear function through the points (XS, YS), XS the measured pin
# slews. The points are taken in order of pin slew, and points whose pin slews lie within MERGE
# (relative) of the first of their run are replaced by their mean: at the fast end of a heavily
# loaded output, Miller feedback makes the pin slews of Cw = 0 and of a small Cw nearly equal, or
# even reverses them, and a segment that short would make the extrapolation noise. Beyond the
# measured range the end segment is extended (linear extrapolation).
proc pwl_at {xs ys x {merge 0.1}} {
    set pts [lsort -real -index 0 [lmap a $xs b $ys { list $a $b }]]
    set mx {}; set my {}
    set i 0; set n [llength $pts]
    while {$i < $n} {
        set x0 [lindex $pts $i 0]; set sx 0.0; set sy 0.0; set k 0
        while {$i < $n && [lindex $pts $i 0] <= $x0 * (1 + $merge)} {
            set sx [expr {$sx + [lindex $pts $i 0]}]; set sy [expr {$sy + [lindex $pts $i 1]}]
            incr k; incr i
        }
        lappend mx [expr {$sx / $k}]; lappend my [expr {$sy / $k}]
    }
    set n [llength $mx]
    if {$n < 2} { error "measured pin slews all within [expr {100 * $merge}] %: $xs" }
    set i 1
    while {$i < $n - 1 && $x > [lindex $mx $i]} { incr i }
    set x0 [lindex $mx [expr {$i - 1}]]; set x1 [lindex $mx $i]
    set y0 [lindex $my [expr {$i - 1}]]; set y1 [lindex $my $i]
    return [expr {$y0 + ($x - $x0) * ($y1 - $y0) / ($x1 - $x0)}]
}

# pwl_at, or exit 1 naming WHAT.
proc pwl_or_exit {xs ys x what} {
    if {[catch {pwl_at $xs $ys $x} v]} { puts stderr "utfa: $what: $v"; exit 1 }
    return $v
}

# A driver calibration (flow/driver.tcl) that fits the corner and the spec's slew index.
proc load_driver {file corner slews} {
    if {![file exists $file]} {
        utfa_die "no driver calibration for $corner: make $file (tclsh flow/driver.tcl $corner -out $file)" $file
    }
    set driver {}
    source $file
    foreach k {cell corner slews cw reach_rise reach_fall settle_rise settle_fall} {
        if {![dict exists $driver $k]} { utfa_die "driver calibration has no $k" $file }
    }
    if {[dict get $driver corner] ne $corner} { utfa_die "driver calibration is for [dict get $driver corner], not $corner" $file }
    set ok [expr {[llength [dict get $driver slews]] == [llength $slews]}]
    foreach a [dict get $driver slews] b $slews { if {$ok && $a != $b} { set ok 0 } }
    if {!$ok} { utfa_die "driver calibration is for slews [dict get $driver slews], the spec has $slews: remake it" $file }
    return $driver
}

# ---- results -> tables ------------------------------------------------------------

# Leakage per input state: {leak pleak}, leak a list of {when nW}, pleak when -> W.
proc char_leakage {res inputs vdd log} {
    set leak {}; set pleak {}; set k 0
    foreach s [all_states $inputs] {
        if {![dict exists $res leak$k]} { puts stderr "utfa: no leakage result $k in $log"; exit 1 }
        set i [lindex [dict get $res leak$k] 0]
        lappend leak [list [state_when $s] [expr {-$i * $vdd * 1e9}]]
        dict set pleak [state_when $s] [expr {-$i * $vdd}]
        incr k
    }
    return [list $leak $pleak]
}

# Per point the measured figures of both input edges: {pts pins}, keyed "gi,si,ci", for the slew
# and load indices SIS and CIS (the whole grid, or the screening point alone).
# pts: {rise {slew delay trans energy} fall {...}} by OUTPUT edge, the slew being that of the
# input edge that made it; pins: {s1 s2 q1 q2 r1 r2} (input rise, input fall; r: the side pins'
# charge). Internal energy (pJ) = supply energy - energy into rising output loads - leakage.
proc char_points {res groups inputs outputs functions sis cis loads vdd pleak log} {
    set pts {}; set pins {}
    set gi 0
    foreach g $groups {
        set in [dict get $g input]
        set pos [expr {[dict get $g sense] eq "positive_unate"}]
        set s0 [in_state $inputs [dict get $g side] $in 0]
        set s1 [in_state $inputs [dict get $g side] $in 1]
        foreach si $sis {
            foreach ci $cis {
                set key g${gi}_${si}_$ci
                if {![dict exists $res $key]} { puts stderr "utfa: no result $key in $log"; exit 1 }
                set v [dict get $res $key]
                if {[llength $v] != 18} { puts stderr "utfa: point $key: [llength $v] of 18 results ($log)"; exit 1 }
                if {[catch {check_settled $key $g $v $vdd} err]} { puts stderr "utfa: $err ($log)"; exit 1 }
                lassign $v d1 t1 d2 t2 e1 e2 v1 v2 q1 q2 w1 w2 sl1 sl2 pa pb r1 r2
                set c [expr {[lindex $loads $ci] * 1e-12}]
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
                # input edge 1 (rise) = output rises for a positive arc, falls for a negative one
                set a [list [expr {$sl1 * 1e9}] [expr {$d1 * 1e9}] [expr {$t1 * 1e9}] $ea]
                set b [list [expr {$sl2 * 1e9}] [expr {$d2 * 1e9}] [expr {$t2 * 1e9}] $eb]
                dict set pts $gi,$si,$ci [expr {$pos ? [list rise $a fall $b] : [list rise $b fall $a]}]
                dict set pins $gi,$si,$ci [list [expr {$sl1 * 1e9}] [expr {$sl2 * 1e9}] $q1 $q2 $r1 $r2]
            }
        }
        incr gi
    }
    return [list $pts $pins]
}

# Tables at the index slews, interpolated in the measured pin slew per (group, load, edge), and
# the input capacitance at the datasheet slew and load (|pin charge| / VDD, the largest over the
# side-input states): {groups-with-tables caps}.
proc char_tables {groups pts pins slews loads vdd log} {
    set ns [llength $slews]; set nl [llength $loads]
    set gout {}; set caps [dict create]
    set ds [lsearch -exact -real $slews [spec datasheet_point input_slew]]
    set dl [lsearch -exact -real $loads [spec datasheet_point load]]
    set gi 0
    foreach g $groups {
        set in [dict get $g input]
        foreach t {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            set tab($t) [lrepeat [expr {$ns * $nl}] 0]
        }
        for {set ci 0} {$ci < $nl} {incr ci} {
            foreach edge {rise fall} {
                set xs {}
                for {set si 0} {$si < $ns} {incr si} {
                    set m [dict get $pts $gi,$si,$ci $edge]
                    lappend xs [lindex $m 0]
                    foreach k {1 2 3} { lappend col($k) [lindex $m $k] }
                }
                foreach k {1 2 3} kind [list cell_$edge ${edge}_transition ${edge}_power] {
                    for {set si 0} {$si < $ns} {incr si} {
                        lset tab($kind) [expr {$si * $nl + $ci}] \
                            [pwl_or_exit $xs $col($k) [lindex $slews $si] "group $gi ($in->[dict get $g output]) load $ci $edge ($log)"]
                    }
                    unset col($k)
                }
            }
        }
        foreach t [array names tab] { dict set g $t $tab($t) }
        lappend gout $g
        foreach edge {rise fall} xi {0 1} qi {2 3} {
            set xs {}; set qs {}
            for {set si 0} {$si < $ns} {incr si} {
                lappend xs [lindex [dict get $pins $gi,$si,$dl] $xi]
                lappend qs [expr {abs([lindex [dict get $pins $gi,$si,$dl] $qi]) / $vdd * 1e12}]
            }
            set cq [pwl_or_exit $xs $qs [lindex $slews $ds] "input $in capacitance ($log)"]
            if {![dict exists $caps $in $edge] || $cq > [dict get $caps $in $edge]} { dict set caps $in $edge $cq }
        }
        incr gi
    }
    return [list $gout $caps]
}

# Per stimulus (input and side state) and input edge: the driver energy into the pin (pJ,
# VDD x the charge into the pin through the sense source; negative = charge returned to the
# driver) and the same for the side-input pins together, 7x7 at the index slews; the measured
# pin slews (ns) of every point; and per input edge and index slew the {least largest} measured
# pin slew: {driver-energy range}.
proc char_driver_energy {groups pins slews nl vdd log} {
    set ns [llength $slews]
    set denergy {}; set range {}
    foreach gs [stimuli $groups] {
        lassign [lindex $gs 0] gi g
        set e [dict create input [dict get $g input] side [dict get $g side]]
        foreach edge {rise fall} xi {0 1} qi {2 3} ri {4 5} {
            set etab [lrepeat [expr {$ns * $nl}] 0]; set rtab $etab; set stab {}
            for {set ci 0} {$ci < $nl} {incr ci} {
                set xs {}; set ys {}; set zs {}
                for {set si 0} {$si < $ns} {incr si} {
                    set p [dict get $pins $gi,$si,$ci]
                    lappend xs [lindex $p $xi]
                    lappend ys [expr {$vdd * [lindex $p $qi] * 1e12}]
                    lappend zs [expr {$vdd * [lindex $p $ri] * 1e12}]
                }
                for {set si 0} {$si < $ns} {incr si} {
                    set x [lindex $slews $si]
                    lset etab [expr {$si * $nl + $ci}] [pwl_or_exit $xs $ys $x "driver energy of [dict get $g input] ($log)"]
                    lset rtab [expr {$si * $nl + $ci}] [pwl_or_exit $xs $zs $x "side driver energy of [dict get $g input] ($log)"]
                }
            }
            for {set si 0} {$si < $ns} {incr si} {
                for {set ci 0} {$ci < $nl} {incr ci} {
                    set x [lindex [dict get $pins $gi,$si,$ci] $xi]
                    lappend stab $x
                    if {![info exists lo($edge,$si)] || $x < $lo($edge,$si)} { set lo($edge,$si) $x }
                    if {![info exists hi($edge,$si)] || $x > $hi($edge,$si)} { set hi($edge,$si) $x }
                }
            }
            dict set e ${edge}_energy $etab
            dict set e ${edge}_side_energy $rtab
            dict set e ${edge}_pin_slew $stab
        }
        lappend denergy $e
    }
    foreach edge {rise fall} {
        set r {}
        for {set si 0} {$si < $ns} {incr si} { lappend r [list [format %.6g $lo($edge,$si)] [format %.6g $hi($edge,$si)]] }
        dict set range $edge $r
    }
    return [list $denergy $range]
}

# 0 .. N-1
proc indices {n} { set l {}; for {set i 0} {$i < $n} {incr i} { lappend l $i }; return $l }

# Control lines for the stimuli of GROUPS at the slew and load indices SIS x CIS; with PART
# {k n}, only every n-th stimulus from the k-th (one of n sessions run side by side).
proc deck_stimuli {groups sis cis slews loads vdd cidle drv {part {0 1}}} {
    lassign $part mine n
    set ctl {}
    set i -1
    foreach gs [stimuli $groups] {
        if {[incr i] % $n != $mine} continue
        set g [lindex $gs 0 1]
        lappend ctl {*}[deck_side $g $vdd]
        foreach si $sis {
            foreach ci $cis {
                lappend ctl {*}[deck_point $gs $si $ci [lindex $slews $si] [lindex $loads $ci] $vdd $cidle \
                    [lindex [dict get $drv cw] $si] [lmap k {reach_rise reach_fall settle_rise settle_fall} { lindex [dict get $drv $k] $si }]]
            }
        }
        lappend ctl "alter [src [dict get $g input]] pulse = \[ 0 0 0 1e-09 1e-09 1e-09 2e-09 \]"
    }
    return $ctl
}

# One ngspice session NAME in DIR on the deck of NET (deck_netlist's arguments) with the control
# lines CTL: {results log}, or exit 1.
proc run_session {dir name net ctl} { run_sessions $dir $name $net [list $ctl] }

# Sessions side by side (DIR/NAME.K per part), one per control-line list of CTLS: their results
# merged, and the first session's log; or exit 1.
proc run_sessions {dir name net ctls} {
    set runs {}; set k 0
    foreach ctl $ctls {
        set deck [deck_netlist {*}$net]
        append deck ".control\n[join $ctl \n]\n.endc\n.end\n"
        set d [expr {[llength $ctls] > 1 ? [file join $dir part[incr k]] : $dir}]
        lappend runs [list $d $name $deck]
    }
    if {[catch {ngs_run_all $runs} texts]} { puts stderr "utfa: $texts"; exit 1 }
    set res [dict create]
    foreach r $runs text $texts {
        set log [file join [lindex $r 0] $name.log]
        if {[catch {ngs_results $text $log} part]} { puts stderr "utfa: $part"; exit 1 }
        set res [dict merge $res $part]
    }
    return [list $res [file join [lindex $runs 0 0] $name.log]]
}

# The grid's control lines for GROUPS split over sessions run side by side, ::char_per_session
# stimuli a session (a five-input cell's 35 tabulated stimuli took half an hour in one; the count
# follows from the cell alone, so the split, and with it the tables, is the same on any machine;
# utfa_cmp42_1 at tt: 12 sessions of 3 took 562 s of CPU and 96 s wall, 4 of 9 530 s and 161 s, so
# a few more sessions than cores costs little): a list of control-line lists, the first with PRE
# in front.
set ::char_per_session 3
proc grid_parts {groups pre slews loads vdd cidle drv} {
    set n [expr {max(1, ([llength [stimuli $groups]] + $::char_per_session - 1) / $::char_per_session)}]
    set ctls {}
    for {set k 0} {$k < $n} {incr k} {
        set c [expr {$k ? [list "set noaskquit"] : $pre}]
        lappend ctls [concat $c [deck_stimuli $groups [indices [llength $slews]] [indices [llength $loads]] \
            $slews $loads $vdd $cidle $drv [list $k $n]]]
    }
    return $ctls
}

# Worst-side-state method (flow/worst.tcl): a screening session (leakage, every stimulus at the
# datasheet point), the picks, then a session tabulating the picked stimuli on the grid.
# Returns {res log leak pleak tgroups picks screen caps}: the tables session's results and the
# groups it measured; SCREEN lists per every-state group its datasheet-point figures.
proc char_worst {dir cell net lkctl groups slews loads vdd cidle drv inputs outputs functions} {
    set ds [lsearch -exact -real $slews [spec datasheet_point input_slew]]
    set dl [lsearch -exact -real $loads [spec datasheet_point load]]
    lassign [run_session $dir $cell.screen $net [concat $lkctl [deck_stimuli $groups $ds $dl $slews $loads $vdd $cidle $drv]]] res log
    lassign [char_leakage $res $inputs $vdd $log] leak pleak
    lassign [char_points $res $groups $inputs $outputs $functions $ds $dl $loads $vdd $pleak $log] spts spins
    set screen [dict create]; set slist {}
    set gi 0
    foreach g $groups {
        dict set screen $gi [dict get $spts $gi,$ds,$dl]
        lappend slist [dict merge [dict remove $g when sdf_cond] [dict get $spts $gi,$ds,$dl]]
        incr gi
    }
    set rel [spec tolerances liberty_regen_rel]
    set picks [worst_picks $groups $screen [list rel $rel abs [spec tolerances liberty_regen_abs_ns]] [list rel $rel abs 0.0]]
    set tgroups [lmap gi [picked_groups $groups $picks] { lindex $groups $gi }]
    lassign [run_sessions $dir $cell $net [grid_parts $tgroups [list "set noaskquit"] $slews $loads $vdd $cidle $drv]] res log
    return [list $res $log $leak $pleak $tgroups $picks $slist [screen_caps $groups $spins $ds $dl $vdd]]
}

proc main {argv} {
    if {![llength $argv]} { utfa_die "usage: characterize.tcl CELL ?-corner C? ?-netlist F? ?-driver F? ?-out F?" }
    set cell [lindex $argv 0]
    set src [utfa_cellsrc $cell]
    set opt [dict create -corner tt -netlist [file join [utfa_celldir $cell] $cell.pex.spice] -driver "" -out ""]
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
    set ns [llength $slews]; set nl [llength $loads]
    # An output the edge leaves alone carries the datasheet load (as in a block, and as on the
    # independent bench): a pass-transistor cell can glitch it, and that energy is the arc's.
    set cidle [spec datasheet_point load]
    set drvfile [utfa_opt $opt -driver [file join $::utfa::build char $corner driver.tcl]]
    set drv [load_driver $drvfile $corner $slews]
    set ::settle_extra [settle_extra [file join $::utfa::build cells $cell swing.$corner.tcl] $cell $corner $vdd]

    set funcfile [file join $src $cell.func.tcl]
    set cf [utfa_func $cell $funcfile]
    set inputs [dict get $cf inputs]; set outputs [dict get $cf outputs]
    set functions [dict get $cf functions]
    lassign [ngs_subckt [dict get $opt -netlist] $cell] subckt ports
    foreach p [concat $inputs $outputs VGND VNB VPB VPWR] {
        if {$p ni $ports} { utfa_die "subckt $cell has no port $p (ports: $ports)" [dict get $opt -netlist] }
    }
    set groups [cell_groups $inputs $functions]
    set mode [expr {[dict exists $cf side_states] ? [dict get $cf side_states] : "every"}]
    if {$mode ni {every worst}} { utfa_die "side_states is every or worst, not '$mode'" $funcfile }
    set net [list $corner $cell $subckt $ports $inputs $outputs $vdd $cidle $drv]
    set dir [file join [file dirname $out] $cell.run]
    file delete -force $dir
    set lkctl [list "set noaskquit" {*}[deck_leakage $inputs $vdd]]
    if {$mode eq "every"} {
        # leakage, then every group x slew x load (the groups split over sessions side by side)
        lassign [run_sessions $dir $cell $net [grid_parts $groups $lkctl $slews $loads $vdd $cidle $drv]] res log
        lassign [char_leakage $res $inputs $vdd $log] leak pleak
        set tgroups $groups
    } else {
        lassign [char_worst $dir $cell $net $lkctl $groups $slews $loads $vdd $cidle $drv $inputs $outputs $functions] \
            res log leak pleak tgroups picks screen caps
    }
    lassign [char_points $res $tgroups $inputs $outputs $functions [indices $ns] [indices $nl] $loads $vdd $pleak $log] pts pins
    lassign [char_tables $tgroups $pts $pins $slews $loads $vdd $log] gout tcaps
    lassign [char_driver_energy $tgroups $pins $slews $nl $vdd $log] denergy range
    set extra {}
    if {$mode eq "every"} {
        set caps $tcaps
    } else {
        set tabs [dict create]
        foreach gi [picked_groups $groups $picks] t $gout { dict set tabs $gi $t }
        lassign [worst_groups $groups $picks $tabs] gout power
        set extra [list side_states worst power $power screen $screen]
    }
    set d [dict create cell $cell corner $corner vdd $vdd \
        temperature [spec corners $corner temperature] netlist [file normalize [dict get $opt -netlist]] \
        inputs $inputs outputs $outputs functions $functions slews $slews loads $loads \
        driver [dict create cell [dict get $drv cell] file [file normalize $drvfile] cw [dict get $drv cw]] \
        pin_slew_range $range \
        leakage $leak caps $caps groups $gout driver_energy $denergy {*}$extra]
    set txt "# characterization of $cell at $corner (flow/characterize.tcl)\n"
    append txt "# pin_slew_range: per input edge and index slew, the {least largest} 20-80 % slew measured at the pin (ns)\n"
    append txt "# driver_energy: per stimulus and input edge, VDD x the charge into the pin (pJ; side_energy: into the\n"
    append txt "# side-input pins together), 7x7 at the index slews; the pin slews measured at every point (ns)\n"
    utfa_write $out "${txt}set char [list $d]\n"
    set np [expr {[llength [stimuli $tgroups]] * $ns * $nl + ($mode eq "worst" ? [llength [stimuli $groups]] : 0)}]
    puts "characterized $cell at $corner ($mode side state): [llength $gout] groups, $np points -> $out"
    puts "  pin slews measured (ns), per index slew: rise [dict get $range rise]; fall [dict get $range fall]"
}

# Sourced by other scripts for its procs; run as a script it characterizes.
if {[file normalize [info script]] eq [file normalize $::argv0]} { main $argv }
