#!/usr/bin/env tclsh
# Logic check of the extracted cell: every input state and every single-input transition in
# ONE ngspice session per corner, with the parasitics, against the Verilog model run in
# Icarus on the same vectors. Settling (spec tolerances): by logic_settle_ns (per corner) after
# the start of each input ramp, every output is past its 90 % / 10 % level for good and the cell's
# supply current (VPWR + VPB) has fallen below logic_settle_supply_ua for good; a pass node that
# recovers slowly or an inverter left conducting on a degraded level fails here although the DC
# levels are right. The same run gives the swing data: the DC level of every pass-transistor node
# (flow/devcount.tcl pass_nodes) and output per input state, and the worst level reached by the
# settle time over the transitions into that state (build/cells/CELL/swing.CORNER.tcl).
# Usage: tclsh flow/simulate.tcl CELL ?-spice PATH? ?-corner C? ?-out DIR?
# (The tests judge a finished run again with other limits through read_run and logic_verdict.)
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] devcount.tcl]
source [file join [file dirname [info script]] ngspice.tcl]

# A walk over the input hypercube that takes every single-input edge in both directions
# (an Euler circuit of the directed n-cube, by Hierholzer's method), from state 0.
proc transition_walk {n} {
    set adj [dict create]
    for {set s 0} {$s < (1 << $n)} {incr s} {
        set out {}
        for {set b 0} {$b < $n} {incr b} { lappend out [expr {$s ^ (1 << $b)}] }
        dict set adj $s $out
    }
    set stack {0}; set walk {}
    while {[llength $stack]} {
        set v [lindex $stack end]
        set nb [dict get $adj $v]
        if {[llength $nb]} {
            dict set adj $v [lrange $nb 1 end]
            lappend stack [lindex $nb 0]
        } else {
            lappend walk $v
            set stack [lrange $stack 0 end-1]
        }
    }
    return [lreverse $walk]
}

# Bit of input I (first input = most significant) in state S of N inputs.
proc bit {s i n} { expr {($s >> ($n - 1 - $i)) & 1} }

# Expected outputs from the function strings (Liberty syntax; Tcl expr evaluates it).
proc expected {func s} {
    set ins [dict get $func inputs]; set n [llength $ins]
    set map {}
    for {set i 0} {$i < $n} {incr i} { lappend map [lindex $ins $i] [bit $s $i $n] }
    set r {}
    foreach o [dict get $func outputs] {
        lappend r [expr [string map $map [dict get $func functions $o]]]
    }
    return $r
}

proc subckt_ports {spice cell} {
    foreach line [split [utfa_read $spice] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $line -> ports]} { return $ports }
    }
    utfa_die "no .subckt $cell" $spice
}

# ngspice: the walk (one vector every PERIOD ns, ramp at its start) written by wrdata, then a DC
# operating point per input state. Each input is its PWL source in series with a DC source that
# is 0 during the walk and sets the state for the operating points. Returns a dict: vdd, data
# (rows of time, the outputs, the supply current, the NODES), dc (state -> the same values).
proc run_spice {cell func spice corner walk period nodes out} {
    set kit [utfa_kit]
    set c [spec corners $corner]
    set vdd [dict get $c vdd]
    set ramp [expr {[spec datasheet_point input_slew] / 0.6}]  ;# 0-100 % ramp of the 20-80 % slew
    set load [spec datasheet_point load]
    set ins [dict get $func inputs]; set n [llength $ins]
    set d [file join $out sim $corner]
    file mkdir $d
    utfa_write [file join $d .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
    set deck "* $cell logic check at $corner\n"
    append deck ".include [ngs_models [dict get $c model_section]]\n"
    # gear: trapezoidal integration rings (a +-1 uA supply-current sawtooth seen at ff) on a node at
    # rest. trtol 1, reltol 2e-5: the step follows the waveforms below a 50 ps maximum (before, a
    # fixed 5 ps maximum: utfa_cmp42_1 at tt took 47 s instead of 21 s, its worst output settle
    # 1.0915 ns against 1.0918 ns now, its worst supply settle 1.3234 ns against 1.3177 ns)
    append deck ".include $spice\n.temp [dict get $c temperature]\n.option gmin=1e-15 method=gear trtol=1 reltol=2e-5\n"
    append deck "Vpwr vpwr 0 $vdd\nVgnd vgnd 0 0\n"
    for {set i 0} {$i < $n} {incr i} {
        set p [lindex $ins $i]
        set pwl "0 [expr {[bit [lindex $walk 0] $i $n] * $vdd}]"
        for {set k 1} {$k < [llength $walk]} {incr k} {
            set a [expr {[bit [lindex $walk $k-1] $i $n] * $vdd}]
            set b [expr {[bit [lindex $walk $k] $i $n] * $vdd}]
            append pwl " [expr {$k * $period}]n $a [expr {$k * $period + $ramp}]n $b"
        }
        append deck "V$p pwl_$p 0 PWL($pwl)\nVdc$p in_$p pwl_$p dc 0\n"
    }
    set conn {}
    foreach p [subckt_ports $spice $cell] {
        switch -- $p {
            VPWR - VPB { lappend conn vpwr }
            VGND - VNB { lappend conn vgnd }
            default { lappend conn [expr {$p in $ins ? "in_$p" : "out_$p"}] }
        }
    }
    append deck "Xdut $conn $cell\n"
    foreach o [dict get $func outputs] { append deck "Cl_$o out_$o 0 ${load}p\n" }
    set vecs [concat [lmap o [dict get $func outputs] {string cat "v(out_$o)"}] i(vpwr) \
                     [lmap x $nodes {string cat "v(xdut.$x)"}]]
    append deck ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    append deck "tran 1p [expr {[llength $walk] * $period}]n 0 50p\nwrdata walk.dat [join $vecs]\n"
    for {set s 0} {$s < (1 << $n)} {incr s} {
        for {set i 0} {$i < $n} {incr i} { append deck "alter Vdc[lindex $ins $i] dc = [expr {[bit $s $i $n] * $vdd}]\n" }
        append deck "op\nprint [join $vecs]\n"
    }
    append deck ".endc\n.end\n"
    utfa_write [file join $d logic.sp] $deck
    set log [file join $d logic.log]
    file delete [file join $d walk.dat]
    set here [pwd]; cd $d
    set rc [catch {exec ngspice -b logic.sp > $log 2>@1} err]
    cd $here
    if {$rc && ![regexp {Timestep too small|simulation\(s\) aborted} [utfa_read $log]]} { error "ngspice failed: $err (log $log)" }
    return [read_spice $d [llength $vecs] $n [expr {[llength $walk] * $period * 1e-9}] $vdd]
}

# The results of a logic-check run in folder D (NV vectors, N inputs, a walk of TSTOP seconds):
# a dict vdd, data (rows of time and the vectors), dc (per state the vectors' values). A run whose
# transient aborted or stopped short is no check: the waveform it leaves can still pass every level.
proc read_spice {d nv n tstop vdd} {
    set log [file join $d logic.log]
    foreach pat {{Timestep too small} {simulation(s) aborted}} {
        if {[string first $pat [utfa_read $log]] >= 0} { error "ngspice: $pat (log $log)" }
    }
    if {![file exists [file join $d walk.dat]]} { error "ngspice wrote no waveforms (log $log)" }
    set data {}
    foreach line [lrange [split [utfa_read [file join $d walk.dat]] \n] 1 end] {
        if {[llength $line] == $nv + 1} { lappend data $line }
    }
    if {![llength $data] || [lindex $data end 0] < $tstop * (1 - 1e-6)} {
        error "the walk's waveform ends at [lindex $data end 0] s, before its stop time $tstop s (log $log)"
    }
    # the operating points, in state order: "name = value" lines
    set dc {}; set vals {}
    foreach line [split [utfa_read $log] \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name v] && [string is double -strict $v]} { lappend vals $v }
        if {[llength $vals] == $nv} { lappend dc $vals; set vals {} }
    }
    if {[llength $dc] != (1 << $n)} { error "ngspice gave [llength $dc] of [expr {1 << $n}] operating points (log $log)" }
    return [dict create vdd $vdd data $data dc $dc]
}

# Icarus: the Verilog model on the same walk, in the corner's own folder (corners run in
# parallel); returns per step the output bits.
proc run_icarus {cell func walk out corner} {
    set ins [dict get $func inputs]; set outs [dict get $func outputs]; set n [llength $ins]
    set d [file join $out sim $corner icarus]
    file mkdir $d
    set tb "`timescale 1ns/1ps\nmodule tb;\n  reg [join $ins ,];\n  wire [join $outs ,];\n"
    set conn {}
    foreach p [concat $ins $outs] { lappend conn ".$p\($p\)" }
    append tb "  $cell dut([join $conn ,]);\n  initial begin\n"
    foreach s $walk {
        for {set i 0} {$i < $n} {incr i} { append tb "    [lindex $ins $i] = [bit $s $i $n];\n" }
        set fmt [lrepeat [llength $outs] %b]
        append tb "    #10 \$display(\"V [join $fmt { }]\", [join $outs ,]);\n"
    }
    append tb "    \$finish;\n  end\nendmodule\n"
    utfa_write [file join $d tb.v] $tb
    set model [file join [utfa_cellsrc $cell] $cell.v]
    utfa_run [file join $d iverilog.log] iverilog -o [file join $d tb.vvp] [file join $d tb.v] $model
    set res {}
    foreach line [split [exec vvp -n [file join $d tb.vvp]] \n] {
        if {[regexp {^V (.*)$} $line -> bits]} { lappend res $bits }
    }
    return $res
}

# Crossing time of the line from (T0, V0) to (T1, V1) through level L.
proc cross {t0 v0 t1 v1 l} { expr {$v1 == $v0 ? $t1 : $t0 + ($t1 - $t0) * ($l - $v0) / ($v1 - $v0)} }

# One pass over the waveforms. Per walk step k (window k*P .. (k+1)*P s): the settle time of each
# output (last crossing back into its expected 90 % / 10 % side, or the time of its last sample on
# the wrong side), the settle time of the supply current (last fall below LIMIT A), and every
# column's value at S s into the window. Returns a list per step: {touts tcur values-at-S}.
proc settle_pass {data expect P S hi lo limit nout} {
    set steps [llength $expect]
    for {set k 0} {$k < $steps} {incr k} {
        set tout($k) [lrepeat $nout 0.0]; set tcur($k) 0.0; set at($k) ""
    }
    set prev ""
    foreach r $data {
        set t [lindex $r 0]
        set k [expr {min($steps - 1, int($t / $P))}]
        set rel [expr {$t - $k * $P}]
        set bits [lindex $expect $k]
        if {$prev ne "" && $at($k) eq "" && $rel >= $S} {
            set t0 [expr {[lindex $prev 0] - $k * $P}]
            set at($k) [lmap a [lrange $prev 1 end] b [lrange $r 1 end] {
                expr {$rel > $t0 ? $a + ($b - $a) * ($S - $t0) / ($rel - $t0) : $b} }]
        }
        set pk [expr {$prev eq "" ? -1 : min($steps - 1, int([lindex $prev 0] / $P))}]
        for {set j 0} {$j < $nout} {incr j} {
            set v [lindex $r $j+1]
            set want [lindex $bits $j]
            set l [expr {$want ? $hi : $lo}]
            set wrong [expr {$want ? $v < $l : $v > $l}]
            if {$wrong} {
                lset tout($k) $j $rel
            } elseif {$pk == $k} {
                set pv [lindex $prev $j+1]
                if {$want ? $pv < $l : $pv > $l} {
                    lset tout($k) $j [cross [expr {[lindex $prev 0] - $k * $P}] $pv $rel $v $l]
                }
            }
        }
        set i [expr {abs([lindex $r $nout+1])}]
        if {$i > $limit} {
            set tcur($k) $rel
        } elseif {$pk == $k && abs([lindex $prev $nout+1]) > $limit} {
            set tcur($k) [cross [expr {[lindex $prev 0] - $k * $P}] [expr {abs([lindex $prev $nout+1])}] $rel $i $limit]
        }
        set prev $r
    }
    set res {}
    for {set k 0} {$k < $steps} {incr k} {
        if {$at($k) eq ""} { set at($k) [lrange $prev 1 end] }
        lappend res [list $tout($k) $tcur($k) $at($k)]
    }
    return $res
}

# The walk of CELL at CORNER: {walk period nodes}: every single-input transition, one vector per
# PERIOD ns (the spec's settle time and a margin past it), and the pass nodes whose swing it keeps.
proc walk_of {cell corner} {
    list [transition_walk [llength [dict get [utfa_func $cell] inputs]]] \
         [expr {[dict get [spec tolerances logic_settle_ns] $corner] + 1.0}] [pass_nodes $cell]
}

# Logic, settling and swing of CELL at CORNER, simulated in OUT against the spec's limits:
# {why rows swing}.
proc simulate_cell {cell spice corner out} {
    set func [utfa_func $cell]
    lassign [walk_of $cell $corner] walk period nodes
    set sim [run_spice $cell $func $spice $corner $walk $period $nodes $out]
    set model [run_icarus $cell $func $walk $out $corner]
    logic_verdict $cell $corner $sim $model [dict get [spec tolerances logic_settle_ns] $corner] [spec tolerances logic_settle_supply_ua]
}

# The logic check's run of CELL at CORNER in OUT read back (its ngspice results and the Verilog
# model's bits, Icarus run again in SCRATCH): {sim model}, to be judged again by logic_verdict.
proc read_run {cell corner out scratch} {
    set func [utfa_func $cell]
    lassign [walk_of $cell $corner] walk period nodes
    set nv [expr {[llength [dict get $func outputs]] + 1 + [llength $nodes]}]
    set sim [read_spice [file join $out sim $corner] $nv [llength [dict get $func inputs]] \
        [expr {[llength $walk] * $period * 1e-9}] [spec corners $corner vdd]]
    list $sim [run_icarus $cell $func $walk $scratch $corner]
}

# The worse of two levels A and B of a node whose DC level is DC (supply VDD): the lower where the
# node is high, the higher where it is low (the swing data keeps the worst level over transitions).
proc worse_level {dc a b vdd} { expr {$dc > $vdd / 2 ? min($a, $b) : max($a, $b)} }

# The verdict on a run (SIM from run_spice, MODEL from run_icarus) with the limits SETTLE (ns,
# below the walk's period) and SUPPLY (uA): {why rows swing}.
proc logic_verdict {cell corner sim model settle supply} {
    set func [utfa_func $cell]
    set outs [dict get $func outputs]; set nout [llength $outs]
    lassign [walk_of $cell $corner] walk period nodes
    if {$settle >= $period} { error "a settle limit of $settle ns is past the walk's $period ns per vector" }
    set vdd [dict get $sim vdd]
    set hi [expr {[spec tolerances logic_high_min_frac] * $vdd}]
    set lo [expr {[spec tolerances logic_low_max_frac] * $vdd}]
    set expect $model
    set steps [settle_pass [dict get $sim data] $expect [expr {$period * 1e-9}] [expr {$settle * 1e-9}] \
                   $hi $lo [expr {$supply * 1e-6}] $nout]
    set why {}; set rows {}; set worst {}
    set wout 0.0; set wcur 0.0
    foreach s $walk st $steps m $model k [lsearch -all $walk *] {
        lassign $st touts tcur vals
        set e [expected $func $s]
        if {$m ne $e} { lappend why "Verilog model gives $m for state $s, the function $e" }
        foreach o $outs x [lrange $vals 0 $nout-1] bitm $m {
            set got [expr {$x >= $hi ? 1 : ($x <= $lo ? 0 : "x")}]
            if {$got ne $bitm} { lappend why "$corner state $s: $o = [format %.3f $x] V at $settle ns, model $bitm" }
        }
        set tout [tcl::mathfunc::max {*}$touts]
        if {$k > 0} {
            set wout [expr {max($wout, $tout)}]; set wcur [expr {max($wcur, $tcur)}]
            if {$tout * 1e9 > $settle} {
                lappend why "$corner step $k (state $s): outputs settle at [format %.4f [expr {$tout * 1e9}]] ns, limit $settle ns"
            }
            if {$tcur * 1e9 > $settle} {
                lappend why "$corner step $k (state $s): supply current above $supply uA until [format %.4f [expr {$tcur * 1e9}]] ns, limit $settle ns"
            }
            # swing: the worst level of each output and node by the settle time, over the transitions into S
            set nv [lreplace $vals $nout $nout]
            set dcv [lreplace [lindex [dict get $sim dc] $s] $nout $nout]
            set w [expr {[dict exists $worst $s] ? [dict get $worst $s] : $nv}]
            dict set worst $s [lmap a $w b $nv d $dcv { worse_level $d $a $b $vdd }]
        }
        lappend rows [format "%3d  %-8s %s  settle %.4f %.4f ns" $s $m [join [lmap x [lrange $vals 0 $nout-1] {format %.3f $x}] " "] \
                          [expr {$tout * 1e9}] [expr {$tcur * 1e9}]]
    }
    set swing [dict create cell $cell corner $corner vdd $vdd settle_ns $settle supply_ua $supply \
        nodes $nodes outputs $outs inputs [dict get $func inputs] \
        worst_output_settle_ns [expr {$wout * 1e9}] worst_supply_settle_ns [expr {$wcur * 1e9}] states {}]
    set dc [dict get $sim dc]
    for {set s 0} {$s < [llength $dc]} {incr s} {
        set d [lindex $dc $s]
        set lv [lreplace $d $nout $nout]
        dict set swing states $s [dict create dc $lv supply_ua [expr {abs([lindex $d $nout]) * 1e6}] \
            worst [expr {[dict exists $worst $s] ? [dict get $worst $s] : $lv}]]
    }
    return [list $why $rows $swing]
}

if {[info script] eq $::argv0} {
    set o [utfa_opts $argv [list -spice "" -corner [dict keys [spec corners]] -out ""]]
    set cell [dict get $o cell]
    set out [file normalize [utfa_opt $o -out [utfa_celldir $cell]]]
    set spice [expr {[dict get $o -spice] ne "" ? [file normalize [dict get $o -spice]] : [file join [utfa_celldir $cell] $cell.pex.spice]}]
    set corners [dict get $o -corner]
    foreach c $corners { if {![dict exists [spec corners] $c]} { utfa_die "unknown corner $c" } }
    if {![file exists $spice]} { utfa_die "no extracted netlist" $spice }
    set fail 0
    foreach corner $corners {
        lassign [simulate_cell $cell $spice $corner $out] why rows swing
        set head "logic check $cell at $corner: [expr {[llength $why] ? "FAIL" : "pass"}]"
        append head "\nsettle limit [dict get $swing settle_ns] ns, supply [dict get $swing supply_ua] uA;"
        append head " worst output settle [format %.4f [dict get $swing worst_output_settle_ns]] ns,"
        append head " worst supply settle [format %.4f [dict get $swing worst_supply_settle_ns]] ns"
        set rpt "$head\nstate model volts-at-settle\n[join $rows \n]\n[join $why \n]\n"
        utfa_write [file join $out sim.$corner.rpt] $rpt
        utfa_write [file join $out swing.$corner.tcl] "# swing data of $cell at $corner (flow/simulate.tcl)\nset swing [list $swing]\n"
        puts -nonewline $rpt
        if {[llength $why]} { set fail 1 }
    }
    exit $fail
}
