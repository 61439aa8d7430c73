#!/usr/bin/env tclsh
# Gate 7: a Liberty file against its regenerated reference, statement by statement.
#   tclsh flow/libcompare.tcl A.lib REF.lib ?-rel R? ?-abs NS?
# Structure must match exactly (same groups, attributes, order, strings, table sizes); every
# number of A must lie within rel (spec liberty_regen_rel) of REF's, or, for delay and
# transition tables, within abs ns (spec liberty_regen_abs_ns).
# Exit 0 = match, 1 = differs (each difference printed), 2 = bad input.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] libparse.tcl]

# Delay and transition tables take the absolute tolerance too.
proc is_time {path} {
    foreach p $path { if {[regexp {^(cell_rise|cell_fall|rise_transition|fall_transition)$} $p]} { return 1 } }
    return 0
}

proc main {argv} {
    if {[llength $argv] < 2} { utfa_die "usage: libcompare.tcl A.lib REF.lib ?-rel R? ?-abs NS?" }
    lassign $argv fa fb
    set rel [spec tolerances liberty_regen_rel]; set abs [spec tolerances liberty_regen_abs_ns]
    foreach {k v} [lrange $argv 2 end] {
        switch -- $k { -rel { set rel $v } -abs { set abs $v } default { utfa_die "unknown option $k" } }
    }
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
        lassign $sa pa na aa; lassign $sb pb nb ab lb
        set where "[join $lb /]/$nb"
        if {$pa ne $pb || $na ne $nb} {
            lappend bad "structure: '[join $pa /]/$na' against '$where'"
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
                    lappend bad "$where\[$k\]: $x against $y"
                }
            } elseif {$x ne $y} {
                lappend bad "$where\[$k\]: '$x' against '$y'"
            }
            incr k
        }
    }
    foreach m [lrange $bad 0 19] { puts "libcompare: $m" }
    if {[llength $bad] > 20} { puts "libcompare: ... [expr {[llength $bad] - 20}] more" }
    puts "libcompare: $fa against $fb: $nnum numbers, [llength $bad] differences (rel $rel, abs $abs ns)"
    exit [expr {[llength $bad] ? 1 : 0}]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} { main $argv }
