#!/usr/bin/env tclsh
# Independent bench (verify/): shares no code with the characterizer (flow/characterize.tcl,
# flow/ngspice.tcl, flow/liberty.tcl); of flow/ it uses only common.tcl (paths, spec, tool runners).
# Swing check: the figures of reports/swing.md (written from the flow's logic check) for one cell
# and corner against this bench's own simulation of the extracted netlist: a DC operating point
# per input state, and each single-input transition run on its own from the DC point of the state
# it leaves, read at the settle time after the start of its ramp.
#   tclsh verify/swing.tcl CELL ?-corner tt? ?-report P? ?-netlist P? ?-out DIR? ?-nosim?
# Tolerances: DC levels 1 % of VDD (the same operating point; only the solver path differs); the
# worst level by the settle time 5 % of VDD (here each transition starts from DC, in the flow's
# walk from the last vector; a best-for-worst level is 0.3 V or more off on a degraded node); the
# worst output and supply settle times 10 % or 20 ps (the same edges from other starting points).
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

# The bench's worst settle times (ns from the ramp start) over every transition of DIR's files:
# the last time an output is on the wrong side of its 90 % / 10 % level (wrong = other than its
# level at the end), and the last time the supply current is above the spec's limit.
proc bench_settle {dir outs vdd} {
    set lim [expr {[spec tolerances logic_settle_supply_ua] * 1e-6}]
    set hi [expr {[spec tolerances logic_high_min_frac] * $vdd}]; set lo [expr {[spec tolerances logic_low_max_frac] * $vdd}]
    set wo 0.0; set wc 0.0
    foreach f [glob -directory $dir tr_*.txt] {
        set w [vsim::read_wrdata $f]
        set time [dict get $w time]
        foreach o $outs {
            set v [dict get $w [string tolower v(o_$o)]]
            set up [expr {[lindex $v end] > $vdd / 2}]
            foreach t $time x $v { if {$up ? $x < $hi : $x > $lo} { set wo [expr {max($wo, $t)}] } }
        }
        foreach t $time i [dict get $w i(vp)] { if {abs($i) > $lim} { set wc [expr {max($wc, $t)}] } }
    }
    list [expr {$wo * 1e9 - 0.1}] [expr {$wc * 1e9 - 0.1}]
}

# One ngspice session: DC per state, then every single-input transition from the DC point of
# the state it leaves. Writes DIR/dc_S.txt and DIR/tr_FROM_TO.txt (wrdata).
proc swing_simulate {cell netlist corner cols dir} {
    set c [spec corners $corner]
    set vdd [dict get $c vdd]
    set ports [vsim::ports $netlist $cell]
    set func [utfa_func $cell]
    set ins [dict get $func inputs]; set n [llength $ins]
    set ramp [expr {[spec datasheet_point input_slew] / 0.6}]
    set settle [dict get [spec tolerances logic_settle_ns] $corner]
    file mkdir $dir
    utfa_write [file join $dir .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
    set d "* swing bench $cell $corner\n.lib [utfa_kit]/libs.tech/combined/sky130.lib.spice [dict get $c model_section]\n"
    append d ".temp [dict get $c temperature]\n.option gmin=1e-15 method=gear\n.include [file normalize $netlist]\n"
    append d "VP p 0 $vdd\nVG g 0 0\n"
    foreach p $ins { append d "VS_$p s_$p 0 dc 0 pulse(0 0 0 1n 1n 1n 2n)\n" }
    set conn [lmap p $ports {
        if {$p in {VPWR VPB}} { set x p } elseif {$p in {VGND VNB}} { set x g } elseif {$p in $ins} { set x s_$p } else { set x o_$p }
    }]
    append d "X1 $conn $cell\n"
    foreach o [dict get $func outputs] { append d "CL_$o o_$o 0 [spec datasheet_point load]p\n" }
    set probes [lmap x $cols { expr {$x in [dict get $func outputs] ? "v(o_$x)" : "v(x1.[string tolower $x])"} }]
    append d ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    for {set s 0} {$s < (1 << $n)} {incr s} {
        foreach p $ins k [lsearch -all $ins *] {
            set v [expr {(($s >> ($n - 1 - $k)) & 1) * $vdd}]
            append d "alter VS_$p dc = $v\nalter VS_$p pulse = \[ $v $v 0 1e-09 1e-09 1e-09 2e-09 \]\n"
        }
        append d "op\nwrdata dc_$s.txt [join $probes]\ndestroy all\n"
    }
    for {set s 0} {$s < (1 << $n)} {incr s} {
        foreach p $ins k [lsearch -all $ins *] {
            set s0 [expr {$s ^ (1 << ($n - 1 - $k))}]
            set a [expr {(($s0 >> ($n - 1 - $k)) & 1) * $vdd}]; set b [expr {(($s >> ($n - 1 - $k)) & 1) * $vdd}]
            foreach q $ins j [lsearch -all $ins *] {
                set v [expr {(($s0 >> ($n - 1 - $j)) & 1) * $vdd}]
                if {$q eq $p} {
                    append d "alter VS_$q dc = $a\nalter VS_$q pulse = \[ $a $b 1e-10 [format %.6g [expr {$ramp * 1e-9}]] 1e-09 1 2 \]\n"
                } else {
                    append d "alter VS_$q dc = $v\nalter VS_$q pulse = \[ $v $v 0 1e-09 1e-09 1e-09 2e-09 \]\n"
                }
            }
            set t [format %.6g [expr {(0.1 + $settle) * 1e-9}]]
            append d "tran 1p $t 0 5p\nwrdata tr_${s0}_$s.txt [join $probes] i(VP)\ndestroy all\n"
        }
    }
    append d "quit\n.endc\n.end\n"
    utfa_write [file join $dir bench.spice] $d
    vsim::ngspice $dir
}

# Compare; returns the list of disagreements and prints one row per figure.
proc swing_check {cell corner tab dir} {
    set vdd [spec corners $corner vdd]
    set n [dict get $tab inputs]; set cols [dict get $tab columns]
    set outs [dict get [utfa_func $cell] outputs]
    set bad {}
    dict for {s row} [dict get $tab rows] {
        set dc [vsim::read_wrdata [file join $dir dc_$s.txt]]
        set worst {}
        for {set k 0} {$k < $n} {incr k} {
            set s0 [expr {$s ^ (1 << $k)}]
            set w [vsim::read_wrdata [file join $dir tr_${s0}_$s.txt]]
            lappend worst $w
        }
        foreach c $cols r $row {
            lassign $r rdc rworst
            set probe [string tolower [expr {$c in $outs ? "v(o_$c)" : "v(x1.$c)"}]]
            if {![dict exists $dc $probe]} { error "swing bench: no $probe in [file join $dir dc_$s.txt]" }
            set bdc [lindex [dict get $dc $probe] end]
            set ends [lmap w $worst { lindex [dict get $w $probe] end }]
            set bw [expr {$bdc > $vdd / 2 ? [tcl::mathfunc::min {*}$ends] : [tcl::mathfunc::max {*}$ends]}]
            set ok1 [expr {abs($bdc - $rdc) <= 0.01 * $vdd}]
            set ok2 [expr {abs($bw - $rworst) <= 0.05 * $vdd}]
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
if {[dict get $o sim]} { swing_simulate $cell [dict get $o netlist] $corner [dict get $tab columns] [dict get $o out] }
set bad [swing_check $cell $corner $tab [dict get $o out]]
set bs [bench_settle [dict get $o out] [dict get [utfa_func $cell] outputs] [spec corners $corner vdd]]
foreach what {output supply} r $rs b $bs {
    set ok [expr {abs($r - $b) <= max(0.1 * abs($b), 0.02)}]
    puts [format "%-4s worst %s settle report %.3f ns bench %.3f ns %s" $corner $what $r $b [expr {$ok ? "ok" : "FAIL"}]]
    if {!$ok} { lappend bad "worst $what settle" }
}
puts "swing $cell $corner: [expr {[llength $bad] ? "FAIL ([join $bad {, }])" : "pass"}]"
exit [expr {[llength $bad] ? 1 : 0}]
