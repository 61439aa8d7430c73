#!/usr/bin/env tclsh
# reports/bench.md from the times `make bench` measured (mk/liberty.mk): each cell's tt Liberty
# (characterization and Liberty writing, from a clean characterization folder), the tt driver
# calibration, and the CI stages (.ci/stages in a clean copy of the tree), each with its command,
# the machine's core count, CPU seconds (user + system of every process it waited for), wall
# seconds and its target. A time file holds "wall user system" (GNU time -f '%e %U %S').
#   tclsh flow/benchreport.tcl -dir DIR -char-cpu S -ci-wall S -ci-cpu S ?-out FILE?
# DIR: driver.time, char_CELL.time per cell of the list, cores, ci/STAGE.time and ci/STAGE.rc
# per stage. A cell's Liberty target is its function file's `liberty_cpu_s`, else -char-cpu; the
# CI's: -ci-wall and -ci-cpu, and every stage passing (its exit status is in its row).
# Exit 0 written (a target not met is a row saying so, and an UNMET.md row), 2 bad input.
source [file join [file dirname [info script]] common.tcl]

set ::stages {cells char verify block tests}

# {wall cpu} of time file F; a missing or garbled one is bad input.
proc times {f} {
    set t [string trim [utfa_read $f]]
    set last [lindex [split $t \n] end]
    if {[llength $last] != 3 || ![string is double -strict [lindex $last 0]] || ![string is double -strict [lindex $last 1]] || ![string is double -strict [lindex $last 2]]} {
        utfa_die "not 'wall user system': '$last'" $f
    }
    lassign $last w u s
    list $w [expr {$u + $s}]
}

proc row {what cmd cores t target met} {
    lassign $t w c
    format "| %s | `%s` | %d | %.1f | %.1f | %s | %s |" $what $cmd $cores $c $w $target $met
}

proc main {argv} {
    set o [dict create -dir "" -char-cpu "" -ci-wall "" -ci-cpu "" -out [file join $::utfa::root reports bench.md]]
    foreach {k v} $argv {
        if {![dict exists $o $k]} { utfa_die "unknown option $k (known: [dict keys $o])" $::argv0 }
        dict set o $k $v
    }
    dict for {k v} $o { if {$v eq ""} { utfa_die "option $k needs a value" $::argv0 } }
    set dir [dict get $o -dir]
    set cores [string trim [utfa_read [file join $dir cores]]]
    if {![string is integer -strict $cores]} { utfa_die "not a core count: '$cores'" [file join $dir cores] }
    set rows {}
    lappend rows [row "tt driver calibration (once per corner)" "tclsh flow/driver.tcl tt" $cores [times [file join $dir driver.time]] - -]
    foreach cell [utfa_cells] {
        set f [utfa_func $cell]
        set lim [expr {[dict exists $f liberty_cpu_s] ? [dict get $f liberty_cpu_s] : [dict get $o -char-cpu]}]
        set t [times [file join $dir char_$cell.time]]
        set met [expr {[lindex $t 1] <= $lim ? "met" : "NOT met"}]
        lappend rows [row "$cell tt Liberty CPU" "tclsh flow/characterize.tcl $cell -corner tt; tclsh flow/liberty.tcl tt $cell" \
            $cores $t "<= $lim s CPU" $met]
    }
    set wall 0.0; set cpu 0.0; set failed {}
    foreach s $::stages {
        set t [times [file join $dir ci $s.time]]
        set f [file join $dir ci $s.rc]
        set rc [string trim [utfa_read $f]]
        if {![string is integer -strict $rc]} { utfa_die "not an exit status: '$rc'" $f }
        if {$rc} { lappend failed $s }
        set cpu [expr {$cpu + [lindex $t 1]}]
        lappend rows [row "CI stage $s" "make -j$cores [expr {$s eq "tests" ? "test" : $s}] (exit $rc)" $cores $t - -]
    }
    set wall [string trim [utfa_read [file join $dir ci total.wall]]]
    if {![string is double -strict $wall]} { utfa_die "not seconds: '$wall'" [file join $dir ci total.wall] }
    set lw [dict get $o -ci-wall]; set lc [dict get $o -ci-cpu]
    # a CI that failed meets nothing, however fast
    set met [expr {$wall <= $lw && $cpu <= $lc && ![llength $failed] ? "met" : "NOT met"}]
    lappend rows [row "CI time" "bash .ci/stages" $cores [list $wall $cpu] "<= $lw s wall, <= $lc s CPU, every stage passing" $met]
    set txt "# Bench\n\nMeasured by `make bench` (mk/liberty.mk) on a machine with $cores cores: CPU seconds are user +\n"
    append txt "system of every process the command waited for. Each tt Liberty runs alone, from a clean\n"
    append txt "characterization folder; the CI stages run in a clean copy of the tree (`.ci/stages`: cells, then\n"
    append txt "char, verify and block side by side, then the tests), so their wall times overlap. A target not\n"
    append txt "met has its row in UNMET.md.\n\n"
    append txt "| figure | command | cores | CPU s | wall s | target | verdict |\n|---|---|---|---|---|---|---|\n"
    append txt [join $rows \n]\n
    utfa_write [dict get $o -out] $txt
    puts "bench: wrote [dict get $o -out]"
}

main $argv
