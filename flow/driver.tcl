#!/usr/bin/env tclsh
# Characterizer: its Liberty is checked by the independent bench in verify/, which shares no code with it.
# Calibrate the characterizer's active input driver at one corner, in ONE ngspice session:
#   tclsh flow/driver.tcl CORNER ?-out FILE?
# The characterizer (flow/characterize.tcl) drives each cell input with a kit buffer: ideal ramp
# (0-100 % = slew / 0.6) -> driver input; driver output -> wire capacitance Cw to ground -> 0 V
# sense source -> cell pin. This job picks Cw per index slew of the spec (`liberty slew_index`):
# with the driver's input ramp at the index slew and a reference pin load of REF_PF, it sweeps Cw
# on a geometric grid (0, then CW0_PF x RATIO^k) until the pin's 20-80 % slew (the mean of the rise
# and the fall) reaches the index slew, and interpolates Cw linearly between the two grid points
# that bracket it. Where even Cw = 0 is slower than the index slew (the fast end: a kit driver has
# a least slew of its own), Cw = 0. The real slew at each cell pin is measured again in every
# characterization transient; the tables are interpolated in it (see characterize.tcl).
# Writes a Tcl dict `driver` (FILE, default build/char/CORNER/driver.tcl):
#   cell, corner, vdd, ref_load (pF), slews (ns, the index), cw (pF per index slew),
#   slew_rise / slew_fall (ns, the pin slews at that Cw, interpolated between the bracketing grid
#   points), slew_cw0 (ns, mean pin slew at Cw = 0), reach_rise / reach_fall (ns from the start of
#   the driver's input ramp until the pin is within 10 % of VDD of the rail, where an ideal ramp
#   would have ended) and settle_rise / settle_fall (the same, within SETTLE_FRAC), at that Cw.
# Exit 0 = written, 1 = a simulation or measurement failed, 2 = bad input.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] ngspice.tcl]

namespace eval ::chdrv {
    # sky130_fd_sc_hd__buf_8: the smallest kit buffer near the least slew a kit cell can drive
    # into a ~2 fF pin (into 2 fF, input ramp 10 ps: buf_4 17/20 ps rise/fall at tt, 26/30 ps at
    # ss; buf_8 12/13 and 19/20 ps; buf_12 and buf_16 gain under 10 % more, their own output
    # loading them). Non-inverting, so a rising ramp gives a rising pin.
    variable cell    sky130_fd_sc_hd__buf_8
    # the reference pin load: a typical kit input (hd cells 1.5-2.5 fF)
    variable ref_pf  0.002
    # the Cw grid: 0, then CW0_PF x RATIO^k (about 13 points per decade)
    variable cw0_pf  0.0005
    variable ratio   1.1892
    variable cw_max_pf 100.0
    # settled: the pin within this fraction of VDD of the rail
    variable settle_frac 0.005
}

# Time window (ns) of one calibration edge for index slew S: the driver's input ramp plus room
# for a pin edge up to ~1.3 S (the first grid point past the target) and its RC tail to 0.5 %.
proc ::chdrv::half_ns {s} { expr {$s / 0.6 + 8.0 * $s + 0.3} }

# Control lines for index slew number SI (slew S ns): Cw grid points in order, each run only while
# the mean slew of the previous one is below S (a grid point past the target ends the sweep).
# Result lines "R c<SI>_<K> cw rise fall settle_rise settle_fall reach_rise reach_fall" (F, s).
proc ::chdrv::sweep {si s vdd} {
    variable cw0_pf; variable ratio; variable cw_max_pf; variable settle_frac
    set ramp [expr {$s / 0.6 * 1e-9}]
    set td 0.1e-9
    set half [expr {[half_ns $s] * 1e-9}]
    set t2 [expr {$td + $half}]; set tstop [expr {$td + 2 * $half}]
    set v2 [expr {0.2 * $vdd}]; set v8 [expr {0.8 * $vdd}]
    set vh [expr {(1 - $settle_frac) * $vdd}]; set vl [expr {$settle_frac * $vdd}]
    # `below` is a shell variable: vectors do not outlive `destroy all`
    set c [list "set below = 1"]
    lappend c "alter vin pulse = \[ 0 $vdd [ngs_num $td] [ngs_num $ramp] [ngs_num $ramp] [ngs_num [expr {$half - $ramp}]] [ngs_num [expr {4 * $tstop}]] \]"
    set cw 0.0; set k 0
    while {$cw <= $cw_max_pf} {
        lappend c "if \$below > 0" "alter cw = [ngs_num [expr {$cw * 1e-12}]]" \
            {*}[ngs_tran $tstop] \
            "meas tran r trig v(pin) val=$v2 rise=1 targ v(pin) val=$v8 rise=1" \
            "meas tran f trig v(pin) val=$v8 td=[ngs_num $t2] fall=1 targ v(pin) val=$v2 td=[ngs_num $t2] fall=1" \
            "meas tran u when v(pin)=$vh rise=1" \
            "meas tran d when v(pin)=$vl td=[ngs_num $t2] fall=1" \
            "meas tran u9 when v(pin)=[expr {0.9 * $vdd}] rise=1" \
            "meas tran d1 when v(pin)=[expr {0.1 * $vdd}] td=[ngs_num $t2] fall=1" \
            "let su = u - [ngs_num $td]" "let sd = d - [ngs_num $t2]" \
            "let ru = u9 - [ngs_num $td]" "let rd = d1 - [ngs_num $t2]" \
            "echo R c${si}_$k [ngs_num [expr {$cw * 1e-12}]] \$&r \$&f \$&su \$&sd \$&ru \$&rd" \
            "let flag = (r + f) / 2 lt [ngs_num [expr {$s * 1e-9}]]" "set below = \"\$&flag\"" \
            "destroy all" "end"
        set cw [expr {$k == 0 ? $cw0_pf : $cw * $ratio}]
        incr k
    }
    return $c
}

# Cw (pF) and the pin figures at it from the grid results of one index slew, a dict cw, rise, fall,
# su, sd (settle times), ru, rd (reach times) in ns, and cw0 (the mean slew at Cw = 0). PTS: list
# of {cw rise fall su sd ru rd} (F, s) in grid order.
proc ::chdrv::pick {s pts} {
    set target [expr {$s * 1e-9}]
    set mean [lmap p $pts { expr {([lindex $p 1] + [lindex $p 2]) / 2} }]
    set first [lindex $pts 0]
    set res [list cw0 [expr {[lindex $mean 0] * 1e9}]]
    set keys {cw rise fall su sd ru rd}
    if {[lindex $mean 0] >= $target} {
        foreach k $keys v $first { dict set res $k [expr {$v * ($k eq "cw" ? 1e12 : 1e9)}] }
        return $res
    }
    for {set k 1} {$k < [llength $pts]} {incr k} {
        if {[lindex $mean $k] < $target} continue
        set a [lindex $pts [expr {$k - 1}]]; set b [lindex $pts $k]
        set ma [lindex $mean [expr {$k - 1}]]; set mb [lindex $mean $k]
        set x [expr {($target - $ma) / ($mb - $ma)}]
        foreach k $keys va $a vb $b {
            dict set res $k [expr {($va + $x * ($vb - $va)) * ($k eq "cw" ? 1e12 : 1e9)}]
        }
        return $res
    }
    error "slew $s ns not reached up to Cw = [lindex $pts end 0] F"
}

proc ::chdrv::main {argv} {
    variable cell; variable ref_pf
    set corner [lindex $argv 0]
    if {$corner eq "" || [string match -* $corner]} { utfa_die "usage: tclsh flow/driver.tcl CORNER ?-out FILE?" $::argv0 }
    if {![dict exists [spec corners] $corner]} { utfa_die "unknown corner $corner" $::argv0 }
    set out [file join $::utfa::build char $corner driver.tcl]
    foreach {k v} [lrange $argv 1 end] {
        switch -- $k { -out { set out $v } default { utfa_die "unknown option $k (known: -out)" $::argv0 } }
    }
    if {$out eq ""} { utfa_die "option -out needs a value" $::argv0 }
    set vdd [spec corners $corner vdd]
    set slews [spec liberty slew_index]

    set d [ngs_header $corner]\n[ngs_kit_subckt $cell]\n
    append d "VDRV vdrv 0 $vdd\nvin di 0 dc 0 pulse(0 0 0 1n 1n 1n 2n)\n"
    append d "xdrv di 0 0 vdrv vdrv dr $cell\ncw dr 0 0\nvs dr pin 0\ncref pin 0 [ngs_num [expr {$ref_pf * 1e-12}]]\n"
    set ctl [list "set noaskquit"]
    set si 0
    foreach s $slews { lappend ctl {*}[sweep $si $s $vdd]; incr si }
    append d ".control\n[join $ctl \n]\n.endc\n.end\n"
    set dir [file join [file dirname $out] driver.run]
    file delete -force $dir
    if {[catch {ngs_run $dir driver $d} text]} { puts stderr "utfa: $text"; exit 1 }
    set log [file join $dir driver.log]
    if {[catch {ngs_results $text $log} res]} { puts stderr "utfa: $res"; exit 1 }

    set fig [dict create cw {} slew_rise {} slew_fall {} slew_cw0 {} reach_rise {} reach_fall {} settle_rise {} settle_fall {}]
    set si 0
    foreach s $slews {
        set pts {}
        for {set k 0} {[dict exists $res c${si}_$k]} {incr k} { lappend pts [dict get $res c${si}_$k] }
        if {![llength $pts]} { puts stderr "utfa: no calibration result for slew $s ns in $log"; exit 1 }
        if {[catch {pick $s $pts} p]} { puts stderr "utfa: $corner: $p ($log)"; exit 1 }
        foreach {k key} {cw cw rise slew_rise fall slew_fall cw0 slew_cw0 ru reach_rise rd reach_fall su settle_rise sd settle_fall} {
            dict lappend fig $key [format %.6g [dict get $p $k]]
        }
        incr si
    }
    set drv [dict merge [dict create cell $cell corner $corner vdd $vdd ref_load $ref_pf slews $slews] $fig]
    utfa_write $out "# input driver calibration at $corner (flow/driver.tcl)\nset driver [list $drv]\n"
    puts "driver $cell at $corner: Cw [dict get $drv cw] pF for slews $slews ns -> $out"
}

if {[file normalize [info script]] eq [file normalize $::argv0]} { ::chdrv::main $argv }
