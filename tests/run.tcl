#!/usr/bin/env tclsh
# Runs every tests/test_*.tcl (or those named) as its own process, several at once,
# and ends with "N passed, M failed". Exit 1 if anything failed.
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
        puts "FAIL [file rootname [file tail $file]]: exited with an error: [string range $err end-800 end]"
        incr failed
    }
    incr running -1
    set done 1
}

set ::failedfiles [dict create]
while {[llength $queue] || $running} {
    while {$running < $jobs && [llength $queue]} {
        set f [lindex $queue 0]; set queue [lrange $queue 1 end]
        set chan [open "| tclsh [list $f] 2>@1" r]
        fconfigure $chan -blocking 0 -buffering line
        fileevent $chan readable [list collect $chan $f]
        incr running
    }
    vwait done
}
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
