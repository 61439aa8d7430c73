#!/usr/bin/env tclsh
# Gate 7: a Liberty file against its regenerated reference, statement by statement.
#   tclsh flow/libcompare.tcl A.lib REF.lib
# Structure must match exactly (same groups, attributes, order, strings, table sizes); every
# number of A must lie within rel (spec liberty_regen_rel) of REF's, or, for delay and
# transition tables, within abs ns (spec liberty_regen_abs_ns). The tolerances are the spec's
# alone: the tests plant damaged Liberty copies against them, never other limits.
# Exit 0 = match, 1 = differs (a line "libcompare: FAIL WHERE: why" per difference), 2 = bad input.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] libparse.tcl]

# Delay and transition tables take the absolute tolerance too.
proc is_time {path} {
    foreach p $path { if {[regexp {^(cell_rise|cell_fall|rise_transition|fall_transition)$} $p]} { return 1 } }
    return 0
}

proc main {argv} {
    if {[llength $argv] != 2} { utfa_die "usage: libcompare.tcl A.lib REF.lib" }
    lassign $argv fa fb
    set rel [spec tolerances liberty_regen_rel]; set abs [spec tolerances liberty_regen_abs_ns]
    set a [lib_statements [utfa_read $fa] $fa]
    set b [lib_statements [utfa_read $fb] $fb]
    foreach s $b {
        if {[lindex $s 1] eq "time_unit" && [lindex $s 2 0] ne {"1ns"}} {
            utfa_die "time_unit [lindex $s 2]: the absolute tolerance is in ns" $fb
        }
    }
    set bad {}; set nnum 0
    if {[llength $a] != [llength $b]} {
        lappend bad "structure: [llength $a] statements in $fa, [llength $b] in $fb"
    }
    foreach sa $a sb $b {
        if {$sa eq "" || $sb eq ""} break
        lassign $sa pa na aa la; lassign $sb pb nb ab lb
        set where "[join $lb /]/$nb"
        if {$pa ne $pb || $na ne $nb} {
            lappend bad "structure: '[join $la /]/$na' against '$where'"
            break
        }
        set va [stmt_values {*}$aa]; set vb [stmt_values {*}$ab]
        if {[llength $va] != [llength $vb]} {
            lappend bad "$where: [llength $va] values against [llength $vb]"; continue
        }
        set k 0
        foreach x $va y $vb {
            if {[string is double -strict $x] && [string is double -strict $y]} {
                incr nnum
                set d [expr {abs($x - $y)}]
                if {$d > $rel * abs($y) && !([is_time $pb] && $d <= $abs)} {
                    set off [expr {$y == 0 ? "" : [format " (%+.2f %%)" [expr {100.0 * ($x - $y) / abs($y)}]]}]
                    lappend bad "$where\[$k\]: $x against $y$off, beyond rel $rel[expr {[is_time $pb] ? " and abs $abs ns" : ""}]"
                }
            } elseif {$x ne $y} {
                lappend bad "$where\[$k\]: '$x' against '$y'"
            }
            incr k
        }
    }
    foreach m [lrange $bad 0 19] { puts "libcompare: FAIL $m" }
    if {[llength $bad] > 20} { puts "libcompare: ... [expr {[llength $bad] - 20}] more" }
    puts "libcompare: $fa against $fb: $nnum numbers, [llength $bad] differences (rel $rel, abs $abs ns)"
    exit [expr {[llength $bad] ? 1 : 0}]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} { main $argv }
