# Shared by every flow script and test: project paths, the spec, kit checks, tool runners.
# Source it from tclsh (or any Tcl tool) as:  source [file join [file dirname [info script]] common.tcl]
namespace eval ::utfa {
    variable root  [file normalize [file join [file dirname [info script]] ..]]
    variable build [file join $root build]
}

source [file join $::utfa::root spec utfa_spec.tcl]

# spec key ?key ...? -> value from the one spec file
proc spec {args} { dict get $::utfa_spec {*}$args }

# Fail with a message that names the file (and line, if known); exit code 2 = bad input.
proc utfa_die {msg {file ""} {line ""}} {
    set where [expr {$file eq "" ? "" : ($line eq "" ? "$file: " : "$file:$line: ")}]
    puts stderr "utfa: ${where}$msg"
    exit 2
}

# The kit must be there before any tool runs; an unknown or empty kit is "nokit".
proc utfa_kit {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        utfa_die "nokit: PDK_ROOT is not set"
    }
    set k [file join $::env(PDK_ROOT) sky130A]
    foreach f {libs.tech/magic/sky130A.magicrc libs.tech/combined/sky130.lib.spice
               libs.tech/netgen/sky130A_setup.tcl libs.tech/klayout/drc/sky130A_mr.drc
               libs.tech/klayout/drc/sky130A.lydrc
               libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds} {
        if {![file exists [file join $k $f]]} {
            utfa_die "nokit: $k has no $f (PDK_ROOT=$::env(PDK_ROOT))"
        }
    }
    return $k
}

# build/cells/CELL, created on demand
proc utfa_celldir {cell} {
    set d [file join $::utfa::build cells $cell]
    file mkdir $d
    return $d
}

# Source folder of a cell; a cell is its sources under cells/.
proc utfa_cellsrc {cell} {
    set d [file join $::utfa::root cells $cell]
    if {![file isdirectory $d]} { utfa_die "no such cell: $cell (no folder $d)" }
    return $d
}

# The cell list: the `CELLS += NAME` lines of the Makefile (MK), one cell a line, in order.
proc utfa_cells {{mk ""}} {
    if {$mk eq ""} { set mk [file join $::utfa::root Makefile] }
    set cells {}; set n 0
    foreach line [split [utfa_read $mk] \n] {
        incr n
        if {![regexp {^\s*CELLS\s*\+=\s*([^#]*)} $line -> name]} continue
        set name [string trim $name]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} { utfa_die "one cell name per `CELLS +=` line, not '$name'" $mk $n }
        if {$name in $cells} { utfa_die "cell $name listed twice" $mk $n }
        lappend cells $name
    }
    if {![llength $cells]} { utfa_die "no cell list: no `CELLS += CELL` line" $mk }
    return $cells
}

# The entry for CELL of dict VAR that cells/CELL/CELL.KIND.tcl (or FILE) sets: KIND func is the
# function (flow and tests), faults the planted-fault sites (tests). Errors name the file and line.
proc utfa_celldata {cell kind var {file ""}} {
    if {$file eq ""} { set file [file join [utfa_cellsrc $cell] $cell.$kind.tcl] }
    if {![file exists $file]} { error "$file: missing (the $kind file of cell $cell)" }
    set $var {}
    if {[catch {source $file} err]} {
        set at ""; regexp {\(file "[^"]*" line (\d+)\)} $::errorInfo -> at
        error "$file[expr {$at eq "" ? "" : ":$at"}]: $err"
    }
    if {![dict exists [set $var] $cell]} { error "$file: sets no `$var $cell`" }
    return [dict get [set $var] $cell]
}

# The function of CELL (inputs, outputs, functions, devices); bad input exits 2 naming the file.
proc utfa_func {cell {file ""}} {
    if {[catch {utfa_celldata $cell func cell_func $file} f]} { utfa_die $f }
    return $f
}

# A HOME that exists: Magic segfaults without one. Never unset it.
proc utfa_home {} {
    if {![info exists ::env(HOME)] || $::env(HOME) eq "" || ![file writable $::env(HOME)]} {
        set ::env(HOME) [file join $::utfa::build home]
        file mkdir $::env(HOME)
    }
}

# Run a Magic batch script (text) in DIR; returns the log text. Logs to DIR/NAME.magic.log.
# A non-zero exit (a crash) is an error: what Magic wrote before it cannot be trusted.
# Magic exits 0 after a Tcl error in the script or an unreadable input: callers check their outputs.
proc utfa_magic {dir name script} {
    utfa_home
    set kit [utfa_kit]
    set tcl [file join $dir $name.magic.tcl]
    set fh [open $tcl w]; puts $fh $script; puts $fh "quit -noprompt"; close $fh
    set log [file join $dir $name.magic.log]
    set rc [catch {exec -ignorestderr magic -dnull -noconsole \
        -rcfile [file join $kit libs.tech/magic/sky130A.magicrc] $tcl < /dev/null > $log 2>@1} err]
    set fh [open $log]; set text [read $fh]; close $fh
    if {$rc} { error "magic failed in $dir ($name): $err (log $log)" }
    return $text
}

# Run a command, output to LOG; error (with the log's tail) on a non-zero exit.
proc utfa_run {log args} {
    if {[catch {exec -ignorestderr {*}$args < /dev/null > $log 2>@1} err]} {
        set fh [open $log]; set t [read $fh]; close $fh
        error "[lindex $args 0] failed (log $log): [string range $t end-1500 end]"
    }
}

# Write TEXT to FILE (creating its folder); returns FILE.
proc utfa_write {file text} {
    file mkdir [file dirname $file]
    set fh [open $file w]; puts -nonewline $fh $text; close $fh
    return $file
}

proc utfa_read {file} {
    if {![file exists $file]} { utfa_die "missing file" $file }
    set fh [open $file]; set t [read $fh]; close $fh
    return $t
}

# Option KEY of the dict O (from utfa_opts), or DEFAULT where it was left empty.
proc utfa_opt {o key default} { expr {[dict get $o $key] ne "" ? [dict get $o $key] : $default} }

# utfa_opts ARGV DEFAULTS -> dict of options; ARGV is "CELL ?-name value ...?".
# Unknown options and missing values are bad input (exit 2).
proc utfa_opts {argv defaults} {
    set script [file tail $::argv0]
    if {[llength $argv] < 1 || [string match -* [lindex $argv 0]]} {
        utfa_die "usage: tclsh flow/$script CELL [join [lmap k [dict keys $defaults] {format "?%s V?" $k}]]" $::argv0
    }
    set o [dict merge $defaults [dict create cell [lindex $argv 0]]]
    foreach {k v} [lrange $argv 1 end] {
        if {![dict exists $defaults $k]} { utfa_die "unknown option $k (known: [dict keys $defaults])" $::argv0 }
        if {$v eq ""} { utfa_die "option $k needs a value" $::argv0 }
        dict set o $k $v
    }
    return $o
}
