#!/usr/bin/env tclsh
# Device-count gate: the transistors of the cell's schematic and of its extracted layout against
# the spec's `device_counts` where it names the cell (total = core + 2 x inverters, inverters
# within {min max}), and otherwise against the function file's `devices`.
# Usage: tclsh flow/devcount.tcl CELL ?-cdl PATH? ?-spice PATH?
#   defaults: cells/CELL/CELL.cdl and build/cells/CELL/CELL.lvs.spice
# Exit 0 = both counts allowed, 1 = a count is not, 2 = bad input (the message names the file).
source [file join [file dirname [info script]] common.tcl]

# Transistors (X/M lines of a sky130 fet model) in .subckt CELL of netlist FILE. Any other
# instance is bad input: a hierarchical netlist would hide its devices from the count.
proc devcount_netlist {file cell} {
    set n 0; set in 0; set found 0
    foreach {at line} [netlist_lines $file] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s" $line]} { set in 1; set found 1; continue }
        if {!$in} continue
        if {[regexp -nocase {^\s*\.ends} $line]} { set in 0; continue }
        if {![regexp -nocase {^\s*[xm]} $line]} continue
        set model [lindex [lsearch -all -inline -not -glob [regexp -all -inline {\S+} $line] *=*] end]
        if {![regexp {^(sky130_fd_pr__|special_)[np]fet} $model]} {
            utfa_die "instance of '$model' is not a transistor (count a flat netlist)" $file $at
        }
        incr n
    }
    if {!$found} { utfa_die "no .subckt $cell" $file }
    return $n
}

# {number text} of each statement of a SPICE FILE, `+` continuations joined to their line.
proc netlist_lines {file} {
    set out {}; set at 0
    foreach line [split [utfa_read $file] \n] {
        incr at
        if {[string index [string trimleft $line] 0] eq "+" && [llength $out]} {
            lset out end "[lindex $out end] [string range [string trimleft $line] 1 end]"
        } else {
            lappend out $at $line
        }
    }
    return $out
}

# What CELL may have: {rule text} from the spec, else from the function file.
proc devcount_rule {cell} {
    if {[dict exists [spec device_counts] $cell]} {
        set r [spec device_counts $cell]
        foreach k {core inverters} {
            if {![dict exists $r $k]} { utfa_die "device_counts $cell has no $k" [file join $::utfa::root spec utfa_spec.tcl] }
        }
        return $r
    }
    set f [utfa_func $cell]
    if {![dict exists $f devices] || ![string is integer -strict [dict get $f devices]]} {
        utfa_die "no device count for $cell: not in the spec's device_counts, and no `devices`" \
            [file join [utfa_cellsrc $cell] $cell.func.tcl]
    }
    return [dict create core [dict get $f devices] inverters {0 0}]
}

# Why N devices break RULE ("" when they do not).
proc devcount_verdict {n rule} {
    set core [dict get $rule core]
    lassign [dict get $rule inverters] lo hi
    set extra [expr {$n - $core}]
    if {$lo == 0 && $hi == 0} {
        return [expr {$extra ? "$n devices, want $core" : ""}]
    }
    if {$extra % 2 || $extra < 2 * $lo || $extra > 2 * $hi} {
        return "$n devices, want core $core + 2 x ($lo..$hi) inverters"
    }
    return ""
}

if {[info script] eq $::argv0} {
    set o [utfa_opts $argv {-cdl "" -spice ""}]
    set cell [dict get $o cell]
    set cdl [utfa_opt $o -cdl [file join [utfa_cellsrc $cell] $cell.cdl]]
    set spice [utfa_opt $o -spice [file join [utfa_celldir $cell] $cell.lvs.spice]]
    set rule [devcount_rule $cell]
    set fail 0
    foreach {what file} [list schematic $cdl layout $spice] {
        set n [devcount_netlist $file $cell]
        set why [devcount_verdict $n $rule]
        puts "devcount $cell $what: [expr {$why eq "" ? "ok, $n devices" : "FAIL, $why"}] ($file)"
        if {$why ne ""} { set fail 1 }
    }
    exit $fail
}
