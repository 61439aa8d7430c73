#!/usr/bin/env tclsh
# Runs every tests/test_*.tcl (or those named) as its own process, several at once (a file with a
# line `# shard: cell` once per cell of the list, see test_cells in lib.tcl, one with `# shard: N`
# as N processes that share its tests, see test_mine), prints each run's
# wall seconds, and ends with "N passed, M failed". Exit 1 if anything failed.
source [file join [file dirname [info script]] .. flow common.tcl]

set dir [file dirname [file normalize [info script]]]
set files [expr {[llength $argv] ? $argv : [lsort [glob -directory $dir test_*.tcl]]}]
set jobs [expr {[info exists env(UTFA_JOBS)] ? $env(UTFA_JOBS) : [exec nproc]}]
set passed 0; set failed 0
set queue $files; set running 0
file mkdir [file join $::utfa::build tests]

proc collect {chan file} {
    global passed failed running done
    if {[gets $chan line] >= 0} {
        puts $line; flush stdout
        if {[string match "PASS *" $line]} { incr passed }
        if {[string match "FAIL *" $line]} { incr failed; dict set ::failedfiles $file 1 }
        return
    }
    fconfigure $chan -blocking 1
    if {[catch {close $chan} err] && ![dict exists $::failedfiles $file]} {
        puts "FAIL [file rootname [file tail [lindex $file 0]]][expr {[llength $file] > 1 ? "/[lindex $file 1]" : ""}]: exited with an error: [string range $err end-800 end]"
        incr failed
    }
    puts "# [file tail [lindex $file 0]][expr {[llength $file] > 1 ? " ([lindex $file 1])" : ""}]: [expr {[clock seconds] - [dict get $::started $file]}] s"
    incr running -1
    set done 1
}

# Jobs: one per file; one per cell of the list for a file with a line `# shard: cell`; N for a file
# with a line `# shard: N` (lib.tcl test_mine).
set jobsq {}
foreach f $files {
    set t [utfa_read $f]
    if {[regexp -line {^# shard: cell\M} $t]} {
        foreach c [utfa_cells] { lappend jobsq [list $f cell $c] }
    } elseif {[regexp -line {^# shard: (\d+)\M} $t -> n]} {
        for {set k 0} {$k < $n} {incr k} { lappend jobsq [list $f part $k/$n] }
    } else { lappend jobsq [list $f "" ""] }
}
set ::failedfiles [dict create]
set ::started [dict create]
while {[llength $jobsq] || $running} {
    while {$running < $jobs && [llength $jobsq]} {
        lassign [lindex $jobsq 0] f kind c; set jobsq [lrange $jobsq 1 end]
        set job [expr {$c eq "" ? $f : "$f $c"}]
        unset -nocomplain ::env(UTFA_SHARD_CELL) ::env(UTFA_SHARD_PART)
        if {$kind eq "cell"} { set ::env(UTFA_SHARD_CELL) $c }
        if {$kind eq "part"} { set ::env(UTFA_SHARD_PART) $c }
        set chan [open "| tclsh [list $f] 2>@1" r]
        fconfigure $chan -blocking 0 -buffering line
        fileevent $chan readable [list collect $chan $job]
        dict set ::started $job [clock seconds]
        incr running
    }
    vwait done
}
unset -nocomplain ::env(UTFA_SHARD_CELL) ::env(UTFA_SHARD_PART)
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
