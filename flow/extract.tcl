#!/usr/bin/env tclsh
# Extract a cell with Magic into OUT (default build/cells/CELL/): CELL.lvs.spice (devices only,
# for LVS) and CELL.pex.spice (with parasitic capacitance, for simulation).
# Usage: tclsh flow/extract.tcl CELL ?-gds PATH | -mag PATH? ?-out DIR?
# What is extracted is a GDS read back into a fresh Magic (default build/cells/CELL/CELL.gds, the
# view that ships): a .mag connects through shapes Magic writes no GDS for (a contact below its
# minimum size), so extracting the .mag can match while the shipped cell is open. A -mag layout (a
# damaged copy in the tests) is first written to a GDS by Magic, then read back like any other.
# Work happens in OUT/extract (nothing is written beside any input). The previous netlists and .ext
# files are deleted first and again on any failure: no later step can run on a stale netlist.
# Exit 0 extracted, 1 extraction failed (with the reason), 2 bad input.
source [file join [file dirname [info script]] common.tcl]

# Magic's complaints about its input. Magic exits 0 after them, reading nothing or part of a file.
proc magic_read_errors {log} {
    regexp -all -inline -line {^.*(?:Error while reading|couldn't be read|contained format error|Cannot open|Creating new cell).*$} $log
}

# Write the .mag MAG (its cell CELL) to WORK/CELL.gds in its own Magic session; returns the GDS.
proc mag_to_gds {cell mag work} {
    file mkdir $work
    file copy -force $mag [file join $work $cell.mag]
    set log [utfa_magic $work mag2gds "cd [list $work]\nload $cell\ngds write $cell.gds\nputs UTFA_GDS_DONE"]
    set bad [magic_read_errors $log]
    if {[llength $bad] || ![string match *UTFA_GDS_DONE* $log] || ![file exists [file join $work $cell.gds]]} {
        error "Magic wrote no GDS of $mag: [join [lrange $bad 0 2] {; }] (log $work/mag2gds.magic.log)"
    }
    return [file join $work $cell.gds]
}

# Extract CELL from layout PATH of KIND (gds or mag) into OUT; returns Magic's extraction log.
# OUT/extract/CELL.mag is the cell as read back from the GDS (its labels are what ships).
# Errors (with the reason) leave neither netlist behind.
proc extract_cell {cell kind path out} {
    set work [file join $out extract]
    set nets [lmap k {lvs pex} { file join $out $cell.$k.spice }]
    file delete -force $work {*}$nets
    utfa_kit
    if {[catch {extract_run $cell $kind $path $out $work} log]} {
        # what a failed run wrote goes too (its logs stay, for the reason)
        file delete -force {*}$nets {*}[glob -nocomplain -directory $work *.ext]
        error $log
    }
    return $log
}

proc extract_run {cell kind path out work} {
    if {![file exists $path]} { error "no layout: $path" }
    file mkdir $work
    set gds [expr {$kind eq "mag" ? [mag_to_gds $cell $path [file join $work mag]] : $path}]
    set log [utfa_magic $work extract [join [list \
        "cd [list $work]" \
        "gds read [list $gds]" \
        "load $cell" \
        "select top cell" \
        "save $cell" \
        "extract path [list $work]" \
        "extract do local" \
        "extract all" \
        "ext2spice lvs" \
        "ext2spice -o [list [file join $out $cell.lvs.spice]]" \
        "ext2spice cthresh 0" \
        "ext2spice -o [list [file join $out $cell.pex.spice]]" \
        "puts UTFA_EXTRACT_DONE" \
        ] \n]]
    set where "(log $work/extract.magic.log)"
    set bad [magic_read_errors $log]
    if {[llength $bad]} { error "Magic could not read $gds: [join [lrange $bad 0 2] {; }] $where" }
    if {![string match *UTFA_EXTRACT_DONE* $log]} { error "Magic stopped before the end of the extraction $where" }
    foreach kind {lvs pex} {
        set f [file join $out $cell.$kind.spice]
        if {![file exists $f]} { error "Magic wrote no $kind netlist $where" }
        set t [utfa_read $f]
        if {![regexp -line -nocase "^\\.subckt $cell \\S" $t] || ![regexp -line -nocase {^\.ends} $t]
            || ![regexp -line {^X\S* .*fet} $t]} {
            error "the $kind netlist has no .subckt $cell with devices and .ends: $f $where"
        }
        canonical_netlist $f
    }
    return $log
}

# Rewrite netlist FILE with the elements of each subckt in one canonical order (sorted by what
# they connect and their values, then renamed in that order): Magic writes the same elements in
# an order that changes from run to run, and ngspice's results move in the last digits with it.
proc canonical_netlist {file} {
    set lines {}
    foreach line [split [utfa_read $file] \n] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else { lappend lines $line }
    }
    set out {}; set body {}
    foreach line $lines {
        set k [string toupper [string index $line 0]]
        if {$k in {X C R M} && [regexp {^\S+\s+(.*)$} $line -> rest]} { lappend body [list $k $rest]; continue }
        if {[llength $body]} {
            set n [dict create]
            foreach e [lsort -index 1 [lsort -index 0 $body]] {
                lassign $e k rest
                dict incr n $k
                lappend out "$k[dict get $n $k] $rest"
            }
            set body {}
        }
        lappend out $line
    }
    utfa_write $file [join $out \n]
}

# Signal labels attached to more than one unconnected node hide opens from LVS.
proc split_labels {log} {
    set bad {}
    foreach line [split $log \n] {
        if {[regexp {Label "?([^" ]+)"? .*attached to more than one unconnected node} $line -> name]} {
            lappend bad $name
        }
    }
    return [lsort -unique $bad]
}

# The layout of options O (from utfa_opts with -gds and -mag) as {kind path}: -gds, -mag, or the
# cell's built GDS. Both at once is bad input.
proc extract_input {o} {
    set cell [dict get $o cell]
    lassign [list [dict get $o -gds] [dict get $o -mag]] gds mag
    if {$gds ne "" && $mag ne ""} { utfa_die "give -gds or -mag, not both" $::argv0 }
    if {$mag ne ""} { return [list mag [file normalize $mag]] }
    if {$gds ne ""} { return [list gds [file normalize $gds]] }
    return [list gds [file join [utfa_celldir $cell] $cell.gds]]
}

if {[info script] eq $::argv0} {
    set o [utfa_opts $argv {-gds "" -mag "" -out ""}]
    set cell [dict get $o cell]
    set out [file normalize [utfa_opt $o -out [utfa_celldir $cell]]]
    lassign [extract_input $o] kind path
    file mkdir $out
    if {[catch {extract_cell $cell $kind $path $out} err]} {
        puts "extract $cell: FAIL\n  $err"
        exit 1
    }
    puts "extracted $cell ($kind $path) -> $out/$cell.lvs.spice, $out/$cell.pex.spice"
}
