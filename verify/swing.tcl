#!/usr/bin/env tclsh
# Independent bench (verify/): shares no code with the characterizer (flow/characterize.tcl,
# flow/ngspice.tcl, flow/liberty.tcl); of flow/ it uses only common.tcl (paths, spec, tool runners).
# Swing check: the figures of reports/swing.md (written from the flow's logic check) for one cell
# and corner against this bench's own simulation of the extracted netlist: a DC operating point
# per input state, and the logic check's state sequence (read from its report) driven by this
# bench's own sources, read at the settle time after the start of each ramp.
#   tclsh verify/swing.tcl CELL ?-corner tt? ?-report P? ?-netlist P? ?-out DIR? ?-nosim?
# Tolerances: DC levels 1 % of VDD (the same operating point; only the solver path differs); the
# worst level by the settle time 2 % of VDD (the same stimulus; a best-for-worst level is 0.3 V or
# more off on a degraded node); the worst output and supply settle times 5 % or 10 ps (here the
# last sample on the wrong side, there the interpolated crossing).
# Exit 0 pass, 1 a figure disagrees, 2 bad input.
source [file join [file dirname [info script]] .. flow common.tcl]
source [file join $::utfa::root verify sim.tcl]

proc swing_args {argv} {
    if {[llength $argv] < 1 || [string match -* [lindex $argv 0]]} {
        utfa_die "usage: swing.tcl CELL ?-corner C? ?-report P? ?-netlist P? ?-out DIR? ?-nosim?"
    }
    set cell [lindex $argv 0]
    set o [dict create corner tt report [file join $::utfa::root reports swing.md] netlist "" out "" sim 1]
    for {set k 1} {$k < [llength $argv]} {incr k} {
        set a [lindex $argv $k]
        switch -- $a {
            -nosim { dict set o sim 0 }
            -corner - -report - -netlist - -out {
                if {$k + 1 >= [llength $argv]} { utfa_die "option $a needs a value" }
                dict set o [string range $a 1 end] [lindex $argv [incr k]]
            }
            default { utfa_die "unknown option $a" }
        }
    }
    if {![dict exists [spec corners] [dict get $o corner]]} { utfa_die "unknown corner [dict get $o corner]" }
    if {[dict get $o netlist] eq ""} { dict set o netlist [file join $::utfa::build cells $cell $cell.pex.spice] }
    if {[dict get $o out] eq ""} { dict set o out [file join $::utfa::build swing $cell [dict get $o corner]] }
    return [list $cell $o]
}

# The report's table of CELL at CORNER: dict {columns {NAME ...} rows {STATE {{dc worst} ...}}},
# STATE the input bits as an integer (first input most significant).
proc report_table {file cell corner} {
    set lines [split [utfa_read $file] \n]
    set head [lsearch -exact $lines "$cell at $corner, DC / by the settle time (V):"]
    if {$head < 0} { utfa_die "no table of $cell at $corner" $file }
    set cols [lmap c [split [string trim [lindex $lines $head+2] |] |] { string trim $c }]
    set ins [llength [lindex $cols 0]]
    set names [lrange $cols 1 end-1]
    set rows {}
    for {set i [expr {$head + 4}]} {[string match |* [lindex $lines $i]]} {incr i} {
        set f [lmap c [split [string trim [lindex $lines $i] |] |] { string trim $c }]
        set s 0
        foreach b [lindex $f 0] { set s [expr {2 * $s + $b}] }
        set v [lmap c [lrange $f 1 end-1] {
            if {![regexp {^(-?[\d.]+) / (-?[\d.]+)$} $c -> a b]} { utfa_die "bad figure '$c'" $file [expr {$i + 1}] }
            list $a $b
        }]
        dict set rows $s $v
    }
    if {[dict size $rows] != (1 << $ins)} { utfa_die "[dict size $rows] states in the table of $cell at $corner" $file }
    return [dict create columns $names inputs $ins rows $rows]
}

# The report's worst output and supply settle times (ns) of CELL at CORNER.
proc report_settle {file cell corner} {
    set t [utfa_read $file]
    set a [string first "\n## $cell\n" $t]
    if {$a < 0 || ![regexp -start $a -line "^\\| $corner \\| \[^|\]+\\| \[^|\]+\\| (\\S+) \\| (\\S+) \\|" $t -> o s]} {
        utfa_die "no settle figures of $cell at $corner" $file
    }
    list $o $s
}

# The state sequence of the flow's logic check (its report, build/cells/CELL/sim.CORNER.rpt): the
# stimulus is taken from there so that held pass nodes have the same history (a node held high
# keeps recovering, so its level depends on how long ago it switched); the bench checks that the
# sequence starts at state 0 and takes every single-input transition of the cube once.
proc walk_of {file n} {
    set walk {}
    foreach line [split [utfa_read $file] \n] {
        if {[regexp {^\s*(\d+)\s+[01 ]+\s+-?\d} $line -> s]} { lappend walk $s }
    }
    set seen [dict create]
    foreach a [lrange $walk 0 end-1] b [lrange $walk 1 end] {
        set x [expr {$a ^ $b}]
        if {!$x || ($x & ($x - 1))} { utfa_die "step $a -> $b is not a single-input transition" $file }
        dict set seen $a,$b 1
    }
    if {[lindex $walk 0] != 0 || [dict size $seen] != $n * (1 << $n) || [llength $walk] != [dict size $seen] + 1} {
        utfa_die "the state sequence is not a walk over every transition from state 0" $file
    }
    return $walk
}

# One ngspice session: DC per state (DIR/dc_S.txt), then the walk, one vector every settle time
# + 1 ns with the ramp at its start (DIR/walk.txt: time, probes, supply current).
proc swing_simulate {cell netlist corner cols walk dir} {
    set c [spec corners $corner]
    set vdd [dict get $c vdd]
    set ports [vsim::ports $netlist $cell]
    set func [utfa_func $cell]
    set ins [dict get $func inputs]; set n [llength $ins]
    set ramp [expr {[spec datasheet_point input_slew] / 0.6}]
    set per [expr {[dict get [spec tolerances logic_settle_ns] $corner] + 1.0}]
    file mkdir $dir
    utfa_write [file join $dir .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
    set d "* swing bench $cell $corner\n.include [vsim::models [dict get $c model_section] [list [utfa_read $netlist]]]\n"
    # the step follows the waveforms (trtol 1, reltol 1e-5) below 20 ps: the fixed 5 ps of before
    # took utfa_cmp42_1's walk (483 ns at tt, 805 ns at ss) the longest run of the tests
    append d ".temp [dict get $c temperature]\n.option gmin=1e-15 method=gear trtol=1 reltol=1e-5\n.include [file normalize $netlist]\n"
    append d "VP p 0 $vdd\nVG g 0 0\n"
    foreach p $ins k [lsearch -all $ins *] {
        set bit [expr {$n - 1 - $k}]
        set pts "0 [expr {(([lindex $walk 0] >> $bit) & 1) * $vdd}]"
        for {set j 1} {$j < [llength $walk]} {incr j} {
            set a [expr {(([lindex $walk $j-1] >> $bit) & 1) * $vdd}]; set b [expr {(([lindex $walk $j] >> $bit) & 1) * $vdd}]
            append pts " [format %.6g [expr {$j * $per * 1e-9}]] $a [format %.6g [expr {($j * $per + $ramp) * 1e-9}]] $b"
        }
        append d "VW_$p w_$p 0 pwl($pts)\nVS_$p s_$p w_$p dc 0\n"
    }
    set conn [lmap p $ports {
        if {$p in {VPWR VPB}} { set x p } elseif {$p in {VGND VNB}} { set x g } elseif {$p in $ins} { set x s_$p } else { set x o_$p }
    }]
    append d "X1 $conn $cell\n"
    foreach o [dict get $func outputs] { append d "CL_$o o_$o 0 [spec datasheet_point load]p\n" }
    set probes [lmap x $cols { expr {$x in [dict get $func outputs] ? "v(o_$x)" : "v(x1.[string tolower $x])"} }]
    append d ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    append d "tran 1p [format %.6g [expr {[llength $walk] * $per * 1e-9}]] 0 20p\nwrdata walk.txt [join $probes] i(VP)\ndestroy all\n"
    # DC: the walk's sources are at state 0 at t = 0; the series sources add each state's inputs
    for {set s 0} {$s < (1 << $n)} {incr s} {
        foreach p $ins k [lsearch -all $ins *] { append d "alter VS_$p dc = [expr {(($s >> ($n - 1 - $k)) & 1) * $vdd}]\n" }
        append d "op\nwrdata dc_$s.txt [join $probes]\ndestroy all\n"
    }
    append d "quit\n.endc\n.end\n"
    utfa_write [file join $dir bench.spice] $d
    vsim::ngspice $dir
}

# From DIR/walk.txt: per state the level of each probe by the settle time after each ramp into it
# (dict state -> list of lists), and the worst output / supply settle times (ns after the ramp
# start): the last time an output is on the wrong side of its 90 % / 10 % level (wrong = other
# than its level at the window's end), the last time the supply current is above the spec's limit.
proc walk_levels {dir walk corner probes outs} {
    set vdd [spec corners $corner vdd]
    set settle [expr {[dict get [spec tolerances logic_settle_ns] $corner] * 1e-9}]
    set per [expr {$settle + 1e-9}]
    set lim [expr {[spec tolerances logic_settle_supply_ua] * 1e-6}]
    set hi [expr {[spec tolerances logic_high_min_frac] * $vdd}]; set lo [expr {[spec tolerances logic_low_max_frac] * $vdd}]
    set w [vsim::read_tran [file join $dir walk.txt] [expr {[llength $walk] * $per * 1e9}]]
    set time [dict get $w time]
    set cur [dict get $w i(vp)]
    set wo 0.0; set wc 0.0; set lev [dict create]
    for {set j 1} {$j < [llength $walk]} {incr j} {
        set t0 [expr {$j * $per}]
        set i0 [vsim::at $time $t0]; set i1 [vsim::at $time [expr {$t0 + $per}]]
        set is [vsim::at $time [expr {$t0 + $settle}]]
        set ta [lindex $time $is-1]; set tb [lindex $time $is]
        set f [expr {$tb > $ta ? ($t0 + $settle - $ta) / ($tb - $ta) : 1.0}]
        set at [lmap p $probes {
            set v [dict get $w [string tolower $p]]
            expr {[lindex $v $is-1] + $f * ([lindex $v $is] - [lindex $v $is-1])}
        }]
        dict lappend lev [lindex $walk $j] $at
        foreach o $outs {
            set v [dict get $w [string tolower v(o_$o)]]
            set up [expr {[lindex $v $i1-1] > $vdd / 2}]
            for {set i $i0} {$i < $i1} {incr i} {
                set x [lindex $v $i]
                if {$up ? $x < $hi : $x > $lo} { set wo [expr {max($wo, [lindex $time $i] - $t0)}] }
            }
        }
        for {set i $i0} {$i < $i1} {incr i} {
            if {abs([lindex $cur $i]) > $lim} { set wc [expr {max($wc, [lindex $time $i] - $t0)}] }
        }
    }
    list $lev [expr {$wo * 1e9}] [expr {$wc * 1e9}]
}

# Compare; returns the list of disagreements and prints one row per figure.
proc swing_check {cell corner tab dir lev} {
    set vdd [spec corners $corner vdd]
    set cols [dict get $tab columns]
    set outs [dict get [utfa_func $cell] outputs]
    set bad {}
    dict for {s row} [dict get $tab rows] {
        set dc [vsim::read_wrdata [file join $dir dc_$s.txt]]
        foreach c $cols r $row k [lsearch -all $cols *] {
            lassign $r rdc rworst
            set probe [string tolower [expr {$c in $outs ? "v(o_$c)" : "v(x1.$c)"}]]
            if {![dict exists $dc $probe]} { error "swing bench: no $probe in [file join $dir dc_$s.txt]" }
            set bdc [lindex [dict get $dc $probe] end]
            set ends [lmap l [dict get $lev $s] { lindex $l $k }]
            set bw [expr {$bdc > $vdd / 2 ? [tcl::mathfunc::min {*}$ends] : [tcl::mathfunc::max {*}$ends]}]
            set ok1 [expr {abs($bdc - $rdc) <= 0.01 * $vdd}]
            set ok2 [expr {abs($bw - $rworst) <= 0.02 * $vdd}]
            puts [format "%-4s state %2d %-6s DC report %.3f bench %.3f %s | by settle report %.3f bench %.3f %s" \
                $corner $s $c $rdc $bdc [expr {$ok1 ? "ok" : "FAIL"}] $rworst $bw [expr {$ok2 ? "ok" : "FAIL"}]]
            if {!$ok1} { lappend bad "state $s $c DC" }
            if {!$ok2} { lappend bad "state $s $c by the settle time" }
        }
    }
    return $bad
}

lassign [swing_args $argv] cell o
set corner [dict get $o corner]
set tab [report_table [dict get $o report] $cell $corner]
set rs [report_settle [dict get $o report] $cell $corner]
set func [utfa_func $cell]
set walk [walk_of [file join $::utfa::build cells $cell sim.$corner.rpt] [llength [dict get $func inputs]]]
set outs [dict get $func outputs]
set probes [lmap x [dict get $tab columns] { expr {$x in $outs ? "v(o_$x)" : "v(x1.[string tolower $x])"} }]
if {[dict get $o sim]} { swing_simulate $cell [dict get $o netlist] $corner [dict get $tab columns] $walk [dict get $o out] }
lassign [walk_levels [dict get $o out] $walk $corner $probes $outs] lev bo bc
set bad [swing_check $cell $corner $tab [dict get $o out] $lev]
foreach what {output supply} r $rs b [list $bo $bc] {
    set ok [expr {abs($r - $b) <= max(0.05 * abs($b), 0.01)}]
    puts [format "%-4s worst %s settle report %.3f ns bench %.3f ns %s" $corner $what $r $b [expr {$ok ? "ok" : "FAIL"}]]
    if {!$ok} { lappend bad "worst $what settle" }
}
puts "swing $cell $corner: [expr {[llength $bad] ? "FAIL ([join $bad {, }])" : "pass"}]"
exit [expr {[llength $bad] ? 1 : 0}]
