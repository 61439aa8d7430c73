#!/usr/bin/env tclsh
# Device-count gate: the transistors of the cell's schematic and of its extracted layout against
# the spec's `device_counts` where it names the cell, and otherwise against the function file's
# `devices`. Where the spec names the cell, the restoring inverters are found from the outputs
# back: an output is driven by a complementary pair on the rails (nMOS of the spec's pull-down
# type from VGND, pMOS of the pull-up type from VPWR, one gate net), whose gate may be driven by
# a second such pair; one or two per output, {min max} in all. Every other device is the core,
# counted exactly.
# Usage: tclsh flow/devcount.tcl CELL ?-cdl PATH? ?-spice PATH?
#   defaults: cells/CELL/CELL.cdl and build/cells/CELL/CELL.lvs.spice
# Exit 0 = both counts allowed, 1 = a count is not, 2 = bad input (the message names the file).
source [file join [file dirname [info script]] common.tcl]

# Transistors (X/M lines of a sky130 fet model) in .subckt CELL of netlist FILE, as a list of
# dicts {name d g s b model}. Any other instance is bad input: a hierarchical netlist would hide
# its devices from the count.
proc devcount_netlist {file cell} {
    set devs {}; set in 0; set found 0
    foreach {at line} [netlist_lines $file] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s" $line]} { set in 1; set found 1; continue }
        if {!$in} continue
        if {[regexp -nocase {^\s*\.ends} $line]} { set in 0; continue }
        if {![regexp -nocase {^\s*[xm]} $line]} continue
        set w [lsearch -all -inline -not -glob [regexp -all -inline {\S+} $line] *=*]
        set model [lindex $w end]
        if {![regexp {^(sky130_fd_pr__|special_)[np]fet} $model] || [llength $w] != 6} {
            utfa_die "instance of '$model' is not a transistor (count a flat netlist)" $file $at
        }
        lappend devs [dict create name [lindex $w 0] d [lindex $w 1] g [lindex $w 2] s [lindex $w 3] \
            b [lindex $w 4] model $model]
    }
    if {!$found} { utfa_die "no .subckt $cell" $file }
    return $devs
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

# The complementary pair on the rails that drives NET in DEVS: {gate device-names}, or "" when
# the devices from NET to a rail are not such a pair (parallel fingers count as one inverter).
proc inverter_at {devs net} {
    set pd [spec template pull_down_device]; set pu [spec template pull_up_device]
    set gates {}; set names {}; set kinds {}
    foreach d $devs {
        foreach {x y} [list [dict get $d d] [dict get $d s] [dict get $d s] [dict get $d d]] {
            if {$x ne $net || $y ni {VGND VPWR}} continue
            lappend gates [dict get $d g]; lappend names [dict get $d name]
            set ok [expr {$y eq "VGND" ? [dict get $d model] eq $pd && [dict get $d b] eq "VNB" \
                                       : [dict get $d model] eq $pu && [dict get $d b] eq "VPB"}]
            lappend kinds [expr {$ok ? $y : "bad"}]
        }
    }
    if {[llength [lsort -unique $gates]] != 1 || "bad" in $kinds} { return "" }
    if {"VGND" ni $kinds || "VPWR" ni $kinds} { return "" }
    return [list [lindex $gates 0] [lsort -unique $names]]
}

# Restoring inverters of each output, from the output back (at most two): dict OUT -> list of
# {gate device-names}.
proc restoring_inverters {devs outputs} {
    set r [dict create]
    foreach o $outputs {
        set chain {}; set net $o
        while {[llength $chain] < 2} {
            set inv [inverter_at $devs $net]
            if {$inv eq ""} break
            lappend chain $inv
            set net [lindex $inv 0]
        }
        dict set r $o $chain
    }
    return $r
}

# Why the devices DEVS of CELL break the inverter part of RULE ("" when they do not): every
# output has one or two restoring inverters, {min max} in all, and the rest is the core exactly.
proc devcount_inverters {cell devs rule} {
    lassign [dict get $rule inverters] lo hi
    if {$hi == 0} { return "" }
    set why {}; set n 0; set used {}
    dict for {o chain} [restoring_inverters $devs [dict get [utfa_func $cell] outputs]] {
        if {![llength $chain]} { lappend why "$o is not driven by a complementary pair on the rails" }
        incr n [llength $chain]
        foreach inv $chain { lappend used {*}[lindex $inv 1] }
    }
    set core [expr {[llength $devs] - [llength [lsort -unique $used]]}]
    if {$n < $lo || $n > $hi} { lappend why "$n restoring inverters, want $lo..$hi" }
    if {$core != [dict get $rule core]} { lappend why "core of $core devices, want [dict get $rule core]" }
    return [join $why "; "]
}

# Pass-transistor nodes of CELL's schematic (its CDL): signal nets that feed a gate, are not
# driven by a complementary pair on the rails, and reach through a device to a signal that is an
# input pin or feeds a gate (not a rail, not a series node). The swing report probes these.
proc pass_nodes {cell {cdl ""}} {
    if {$cdl eq ""} { set cdl [file join [utfa_cellsrc $cell] $cell.cdl] }
    set devs [devcount_netlist $cdl $cell]
    set ins [dict get [utfa_func $cell] inputs]
    set gates [lsort -unique [lmap d $devs { dict get $d g }]]
    set out {}
    foreach n $gates {
        if {$n in $ins || $n in {VGND VPWR VNB VPB} || [inverter_at $devs $n] ne ""} continue
        foreach d $devs {
            foreach {x y} [list [dict get $d d] [dict get $d s] [dict get $d s] [dict get $d d]] {
                if {$x eq $n && $y ni {VGND VPWR} && ($y in $ins || $y in $gates)} { lappend out $n }
            }
        }
    }
    return [lsort -unique $out]
}

if {[info script] eq $::argv0} {
    set o [utfa_opts $argv {-cdl "" -spice ""}]
    set cell [dict get $o cell]
    set cdl [utfa_opt $o -cdl [file join [utfa_cellsrc $cell] $cell.cdl]]
    set spice [utfa_opt $o -spice [file join [utfa_celldir $cell] $cell.lvs.spice]]
    set rule [devcount_rule $cell]
    set fail 0
    foreach {what file} [list schematic $cdl layout $spice] {
        set devs [devcount_netlist $file $cell]
        set n [llength $devs]
        set why [devcount_verdict $n $rule]
        if {$why eq ""} { set why [devcount_inverters $cell $devs $rule] }
        puts "devcount $cell $what: [expr {$why eq "" ? "ok, $n devices" : "FAIL, $why"}] ($file)"
        if {$why ne ""} { set fail 1 }
    }
    exit $fail
}
