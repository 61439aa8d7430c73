#!/usr/bin/env tclsh
# Logic check of the extracted cell: every input state and every single-input transition in
# ONE ngspice session per corner, with the parasitics, against the Verilog model run in
# Icarus on the same vectors. Outputs must settle above 90 % / below 10 % of VDD (spec).
# Usage: tclsh flow/simulate.tcl CELL ?-spice PATH? ?-corner C? ?-out DIR?
source [file join [file dirname [info script]] common.tcl]

# A walk over the input hypercube that takes every single-input edge in both directions
# (an Euler circuit of the directed n-cube, by Hierholzer's method), from state 0.
proc transition_walk {n} {
    set adj [dict create]
    for {set s 0} {$s < (1 << $n)} {incr s} {
        set out {}
        for {set b 0} {$b < $n} {incr b} { lappend out [expr {$s ^ (1 << $b)}] }
        dict set adj $s $out
    }
    set stack {0}; set walk {}
    while {[llength $stack]} {
        set v [lindex $stack end]
        set nb [dict get $adj $v]
        if {[llength $nb]} {
            dict set adj $v [lrange $nb 1 end]
            lappend stack [lindex $nb 0]
        } else {
            lappend walk $v
            set stack [lrange $stack 0 end-1]
        }
    }
    return [lreverse $walk]
}

# Bit of input I (first input = most significant) in state S of N inputs.
proc bit {s i n} { expr {($s >> ($n - 1 - $i)) & 1} }

# Expected outputs from the function strings (Liberty syntax; Tcl expr evaluates it).
proc expected {func s} {
    set ins [dict get $func inputs]; set n [llength $ins]
    set map {}
    for {set i 0} {$i < $n} {incr i} { lappend map [lindex $ins $i] [bit $s $i $n] }
    set r {}
    foreach o [dict get $func outputs] {
        lappend r [expr [string map $map [dict get $func functions $o]]]
    }
    return $r
}

proc subckt_ports {spice cell} {
    foreach line [split [utfa_read $spice] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $line -> ports]} { return $ports }
    }
    utfa_die "no .subckt $cell" $spice
}

# ngspice: returns a list, per walk step, of output voltages (one per output).
proc run_spice {cell func spice corner walk out} {
    set kit [utfa_kit]
    set c [spec corners $corner]
    set vdd [dict get $c vdd]
    set slew [spec datasheet_point input_slew]
    set load [spec datasheet_point load]
    set ramp [expr {$slew / 0.6}]    ;# 0-100 % ramp whose 20-80 % time is the slew
    set T 2.0                         ;# ns per vector: many times the slowest arc
    set ins [dict get $func inputs]; set n [llength $ins]
    set d [file join $out sim $corner]
    file mkdir $d
    utfa_write [file join $d .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
    set deck "* $cell logic check at $corner\n"
    append deck ".lib $kit/libs.tech/combined/sky130.lib.spice [dict get $c model_section]\n"
    append deck ".include $spice\n.temp [dict get $c temperature]\n.option gmin=1e-15\n"
    append deck "Vpwr vpwr 0 $vdd\nVgnd vgnd 0 0\n"
    for {set i 0} {$i < $n} {incr i} {
        set pwl "0 [expr {[bit [lindex $walk 0] $i $n] * $vdd}]"
        for {set k 1} {$k < [llength $walk]} {incr k} {
            set a [expr {[bit [lindex $walk $k-1] $i $n] * $vdd}]
            set b [expr {[bit [lindex $walk $k] $i $n] * $vdd}]
            append pwl " [expr {$k * $T}]n $a [expr {$k * $T + $ramp}]n $b"
        }
        append deck "V[lindex $ins $i] in_[lindex $ins $i] 0 PWL($pwl)\n"
    }
    set conn {}
    foreach p [subckt_ports $spice $cell] {
        switch -- $p {
            VPWR - VPB { lappend conn vpwr }
            VGND - VNB { lappend conn vgnd }
            default { lappend conn [expr {$p in $ins ? "in_$p" : "out_$p"}] }
        }
    }
    append deck "Xdut $conn $cell\n"
    foreach o [dict get $func outputs] { append deck "Cl_$o out_$o 0 ${load}p\n" }
    append deck ".tran 5p [expr {[llength $walk] * $T}]n\n.control\nrun\n"
    for {set k 0} {$k < [llength $walk]} {incr k} {
        foreach o [dict get $func outputs] {
            append deck "meas tran v_${k}_$o FIND v(out_$o) AT=[expr {($k + 1) * $T - 0.05}]n\n"
        }
    }
    append deck ".endc\n.end\n"
    utfa_write [file join $d logic.sp] $deck
    set log [file join $d logic.log]
    set here [pwd]; cd $d
    set rc [catch {exec ngspice -b logic.sp > $log 2>@1} err]
    cd $here
    set text [utfa_read $log]
    set res {}
    for {set k 0} {$k < [llength $walk]} {incr k} {
        set row {}
        foreach o [dict get $func outputs] {
            if {![regexp -line "^v_${k}_[string tolower $o]\\s*=\\s*(\\S+)" $text -> v]} {
                error "ngspice gave no value for $o at step $k (log $log)"
            }
            lappend row $v
        }
        lappend res $row
    }
    return [list $vdd $res]
}

# Icarus: the Verilog model on the same walk, in the corner's own folder (corners run in
# parallel); returns per step the output bits.
proc run_icarus {cell func walk out corner} {
    set ins [dict get $func inputs]; set outs [dict get $func outputs]; set n [llength $ins]
    set d [file join $out sim $corner icarus]
    file mkdir $d
    set tb "`timescale 1ns/1ps\nmodule tb;\n  reg [join $ins ,];\n  wire [join $outs ,];\n"
    set conn {}
    foreach p [concat $ins $outs] { lappend conn ".$p\($p\)" }
    append tb "  $cell dut([join $conn ,]);\n  initial begin\n"
    foreach s $walk {
        for {set i 0} {$i < $n} {incr i} { append tb "    [lindex $ins $i] = [bit $s $i $n];\n" }
        set fmt [lrepeat [llength $outs] %b]
        append tb "    #10 \$display(\"V [join $fmt { }]\", [join $outs ,]);\n"
    }
    append tb "    \$finish;\n  end\nendmodule\n"
    utfa_write [file join $d tb.v] $tb
    set model [file join [utfa_cellsrc $cell] $cell.v]
    utfa_run [file join $d iverilog.log] iverilog -o [file join $d tb.vvp] [file join $d tb.v] $model
    set res {}
    foreach line [split [exec vvp -n [file join $d tb.vvp]] \n] {
        if {[regexp {^V (.*)$} $line -> bits]} { lappend res $bits }
    }
    return $res
}

proc simulate_cell {cell spice corner out} {
    set func [utfa_func $cell]
    set walk [transition_walk [llength [dict get $func inputs]]]
    lassign [run_spice $cell $func $spice $corner $walk $out] vdd volts
    set model [run_icarus $cell $func $walk $out $corner]
    set hi [expr {[spec tolerances logic_high_min_frac] * $vdd}]
    set lo [expr {[spec tolerances logic_low_max_frac] * $vdd}]
    set why {}; set rows {}
    foreach s $walk v $volts m $model {
        set e [expected $func $s]
        if {$m ne $e} { lappend why "Verilog model gives $m for state $s, the function $e" }
        foreach o [dict get $func outputs] x $v bitm $m {
            set got [expr {$x >= $hi ? 1 : ($x <= $lo ? 0 : "x")}]
            if {$got ne $bitm} { lappend why "$corner state $s: $o = [format %.3f $x] V, model $bitm" }
        }
        lappend rows [format "%3d  %-8s %s" $s [join $m ""] [join [lmap x $v {format %.3f $x}] " "]]
    }
    return [list $why $rows]
}

if {[info script] eq $::argv0} {
    set o [utfa_opts $argv [list -spice "" -corner [spec ci_corners] -out ""]]
    set cell [dict get $o cell]
    set out [file normalize [utfa_opt $o -out [utfa_celldir $cell]]]
    set spice [expr {[dict get $o -spice] ne "" ? [file normalize [dict get $o -spice]] : [file join [utfa_celldir $cell] $cell.pex.spice]}]
    set corners [dict get $o -corner]
    foreach c $corners { if {![dict exists [spec corners] $c]} { utfa_die "unknown corner $c" } }
    if {![file exists $spice]} { utfa_die "no extracted netlist" $spice }
    set fail 0
    foreach corner $corners {
        lassign [simulate_cell $cell $spice $corner $out] why rows
        set rpt "logic check $cell at $corner: [expr {[llength $why] ? "FAIL" : "pass"}]\nstate model volts\n[join $rows \n]\n[join $why \n]\n"
        utfa_write [file join $out sim.$corner.rpt] $rpt
        puts -nonewline $rpt
        if {[llength $why]} { set fail 1 }
    }
    exit $fail
}
