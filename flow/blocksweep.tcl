# Job: the bench sweep (make bench). For NETLIST, flow/route.tcl -sweep 1 at FROM %, FROM+STEP, ...
# (the same seed and flow as the CI routes) up to the first utilisation that does not route clean.
# Clean: zero final DRT violations and zero pin-access failures (#stdCellPinNoAp, DRT-0073); a run
# that stops early (a placement or routing error) is not clean, its first ERROR line says why.
#   tclsh flow/blocksweep.tcl NETLIST ?-from 80? ?-step 2? ?-to 98? ?-out FILE?
#     writes FILE (default build/block/sweep/NETLIST.rec): a Tcl dict from, step, to, seed,
#     clean (highest clean utilisation, or none), fail (the first failing one, or none), why,
#     runs {UTIL {figures of route.rec, why}}
#   tclsh flow/blocksweep.tcl -merge OUT REC...   one dict NETLIST -> record (reports/block_sweep.rec)
# Exit 0 = record written, 2 = bad input.
set here [file dirname [file normalize [info script]]]
source [file join $here blocklib.tcl]

# Why a sweep route is not clean ("" = clean), from its record and log.
proc sweep_why {rec log} {
    set v [expr {[dict exists $rec drt_violations] ? [dict get $rec drt_violations] : "none"}]
    if {![string is integer -strict $v]} {
        set e [regexp -inline -line {\[ERROR [^\]]+\].*$} $log]
        set why "stopped before detailed routing ended: [expr {[llength $e] ? [string range [lindex $e 0] 0 160] : "no DRT count"}]"
        if {[regexp {DPL-0034\] Detailed placement failed on the following (\d+) instances} $log -> k]} { append why " ($k instances without a legal place)" }
        if {[regexp {GPL-0019\] Utilization:\s+(\S+) %} $log -> g]} { append why " (global placement utilisation $g %)" }
        return $why
    }
    set why {}
    if {$v} { lappend why "$v DRT violations" }
    if {[dict get $rec pin_noap] ne "0"} { lappend why "#stdCellPinNoAp [dict get $rec pin_noap]" }
    if {[dict get $rec drt0073]} { lappend why "DRT-0073 x[dict get $rec drt0073]" }
    return [join $why ", "]
}

if {[lindex $argv 0] eq "-merge"} {
    set all [dict create]
    foreach f [lrange $argv 2 end] {
        set r [utfa_read $f]
        dict set all [dict get $r netlist] $r
        puts "bench: [dict get $r netlist] routes clean up to [dict get $r clean] %, first failing [dict get $r fail] % ([dict get $r why])"
    }
    utfa_write [lindex $argv 1] $all
    puts "blocksweep: wrote [lindex $argv 1]"
    exit 0
}

set which [lindex $argv 0]
blk_netlist $which
set o [blk_opts [dict create -from 80 -step 2 -to 98 -out [file join $::utfa::build block sweep $which.rec]] [lrange $argv 1 end]]
lassign [lmap k {-from -step -to -out} { dict get $o $k }] from step to out
foreach v [list $from $step $to] { if {![string is integer -strict $v] || $v < 1} { utfa_die "-from, -step, -to want whole percentages" } }
set runs {}; set clean none; set fail none; set why ""
for {set u $from} {$u <= $to} {incr u $step} {
    set dir [blk_dir $which $u 1]
    file delete -force $dir
    catch {exec tclsh [file join $here route.tcl] $which $u -sweep 1 < /dev/null 2>@1} msg
    set rec [expr {[file exists $dir/route.rec] ? [utfa_read $dir/route.rec] : {}}]
    set log [expr {[file exists $dir/route.log] ? [utfa_read $dir/route.log] : $msg}]
    set w [sweep_why $rec $log]
    set fig [dict create why $w]
    foreach k {drt_violations pin_noap drt0073 grt_overflow core_area placed_util drt_iterations wall_s} {
        dict set fig $k [expr {[dict exists $rec $k] ? [dict get $rec $k] : "none"}]
    }
    dict set runs $u $fig
    puts "blocksweep $which $u: [expr {$w eq "" ? "clean" : $w}]"
    if {$w ne ""} { set fail $u; set why $w; break }
    set clean $u
}
utfa_write $out [dict create netlist $which from $from step $step to $to seed [spec block seed] \
    clean $clean fail $fail why $why runs $runs]
puts "blocksweep $which: highest clean $clean %, first failing $fail % ($why)"
