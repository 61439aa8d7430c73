#!/usr/bin/env tclsh
# The swing report: for every cell of the list and every spec corner, per input state, the DC
# level of each pass-transistor node (flow/devcount.tcl pass_nodes) and output, and the worst
# level reached by the settle time over the transitions into that state, with the DC supply
# current; from build/cells/CELL/swing.CORNER.tcl (flow/simulate.tcl, the extracted logic check).
#   tclsh flow/swingreport.tcl ?-out FILE?   (default build/swing.md; `make swing-update` commits
#   it as reports/swing.md). Exit 0 written, 2 bad input.
source [file join [file dirname [info script]] common.tcl]

proc swing_data {cell corner} {
    set f [file join $::utfa::build cells $cell swing.$corner.tcl]
    set swing {}
    if {[catch {source $f} err] || ![dict exists $swing states]} { utfa_die "no swing data: $err" $f }
    return $swing
}

# Volts to three decimals, without a minus on a rounded zero.
proc volts {x} { regsub {^-(0\.000)$} [format %.3f $x] {\1} }

# The state's inputs as 0/1 digits, first input most significant.
proc state_bits {s n} { join [lmap i [lsort -integer -decreasing [lsearch -all [lrepeat $n x] x]] { expr {($s >> $i) & 1} }] " " }

# Lowest '1' and highest '0' of column COL over the states (DC and by the settle time): the swing.
proc swing_of {w col} {
    set vdd [dict get $w vdd]; set h1 {}; set l0 {}
    dict for {s st} [dict get $w states] {
        set d [lindex [dict get $st dc] $col]
        set x [lindex [dict get $st worst] $col]
        if {$d > $vdd / 2} { lappend h1 $d $x } else { lappend l0 $d $x }
    }
    list [expr {[llength $h1] ? [tcl::mathfunc::min {*}$h1] : "-"}] [expr {[llength $l0] ? [tcl::mathfunc::max {*}$l0] : "-"}]
}

# The report (tests/test_swing.tcl sources this file for swing_of and runs it as a script).
if {[info script] eq $::argv0} {
    set out [file join $::utfa::build swing.md]
    foreach {k v} $argv {
        if {$k ne "-out"} { utfa_die "unknown option $k (known: -out)" $::argv0 }
        set out $v
    }
    set t "# Swing\n\nWritten by flow/swingreport.tcl from the extracted logic check (flow/simulate.tcl), every spec corner.\n"
    append t "Pass nodes are the schematic's nets that feed a gate, are not driven by a complementary pair on the rails,\n"
    append t "and reach an input or a driven signal through a device. Per input state: the DC level (V), then the worst\n"
    append t "level reached by the settle time over every transition into that state (the lowest where the node is\n"
    append t "high, the highest where low), and the DC supply current (VPWR + VPB, nA: an inverter held on a degraded\n"
    append t "level shows here, and in the Liberty's per-state leakage). Settle times are from the start of the input ramp.\n"
    foreach cell [utfa_cells] {
        append t "\n## $cell\n\n"
        set first [swing_data $cell [lindex [dict keys [spec corners]] 0]]
        set nodes [dict get $first nodes]
        append t "Pass nodes: [expr {[llength $nodes] ? [join $nodes {, }] : "none (every gate is driven by a complementary stage)"}].\n\n"
        append t "| corner | VDD (V) | settle limit (ns) | worst output settle (ns) | worst supply settle (ns) |"
        foreach n [concat [dict get $first outputs] $nodes] { append t " $n low 1 / high 0 (V) |" }
        append t "\n|---|---|---|---|---|[string repeat ---| [llength [concat [dict get $first outputs] $nodes]]]\n"
        foreach corner [dict keys [spec corners]] {
            set w [swing_data $cell $corner]
            append t [format "| %s | %.2f | %s | %.3f | %.3f |" $corner [dict get $w vdd] [dict get $w settle_ns] \
                [dict get $w worst_output_settle_ns] [dict get $w worst_supply_settle_ns]]
            set i 0
            foreach n [concat [dict get $w outputs] $nodes] {
                lassign [swing_of $w $i] h l
                append t " [join [lmap x [list $h $l] { if {$x eq "-"} { set x } else { volts $x } }] { / }] |"
                incr i
            }
            append t "\n"
        }
        foreach corner [dict keys [spec corners]] {
            set w [swing_data $cell $corner]
            set outs [dict get $w outputs]; set ins [dict get $w inputs]
            append t "\n$cell at $corner, DC / by the settle time (V):\n\n| [join $ins " "] |"
            foreach n [concat $outs $nodes] { append t " $n |" }
            append t " supply DC (nA) |\n|---|[string repeat ---| [expr {[llength [concat $outs $nodes]] + 1}]]\n"
            dict for {s st} [dict get $w states] {
                append t "| [state_bits $s [llength $ins]] |"
                foreach d [dict get $st dc] x [dict get $st worst] {
                    append t " [volts $d] / [volts $x] |"
                }
                append t [format " %.3f |\n" [expr {[dict get $st supply_ua] * 1e3}]]
            }
        }
    }
    utfa_write $out $t
    puts "swingreport: wrote $out"
}
