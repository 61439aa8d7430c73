# Writes build/block/block.md (committed as reports/block.md by make block-update): the block's
# figures per netlist and density, read from the records of route.tcl, sta.tcl, blockdrc.tcl and
# blocklvs.tcl in build/block/<netlist>_<util>/, and the bench sweep's committed record
# (reports/block_sweep.rec, make bench). Wall times change run to run, so they go to
# build/block/times.md, not into the committed report.
#   tclsh flow/blockreport.tcl ?-out FILE? ?-sweep REC? ?-times FILE?
# Exit 0 = written with every figure present, 1 = a record is missing (named), 2 = bad input.
source [file join [file dirname [info script]] blocklib.tcl]

set o [blk_opts [dict create -out [file join $::utfa::build block block.md] \
    -sweep [file join $::utfa::root reports block_sweep.rec] \
    -times [file join $::utfa::build block times.md]] $argv]
set missing {}
proc rec {dir name} {
    set f [file join $dir $name]
    if {![file exists $f]} { upvar #0 missing m; lappend m $f; return {} }
    return [utfa_read $f]
}
proc get {d args} { expr {[dict exists $d {*}$args] ? [dict get $d {*}$args] : "?"} }
proc table {head rows} {
    set t "| [join $head { | }] |\n|[string repeat ---| [llength $head]]\n"
    foreach r $rows { append t "| [join $r { | }] |\n" }
    return $t
}

set corners [spec block signoff_corners]
set utils [spec block utilisations]
set name [blk_name]
set route {}; set sign {}; set times {}
foreach n {utfa kit} {
    foreach u $utils {
        set dir [blk_dir $n $u]
        set r [rec $dir route.rec]; set s [rec $dir sta.rec]
        set d [rec $dir drc.rec]; set l [rec $dir lvs.rec]
        lappend route [list $n $u [get $r core_area] [get $r placed_util] [get $r drt_violations] \
            [get $r pin_noap] [get $r drt0073] [get $r grt_overflow] [get $r drt_iter1] [get $r drt_iter1_adder] \
            [get $r drt_iterations]]
        set row [list $n $u]
        set nl [get $s nolib]
        foreach c $corners {
            lappend row [expr {$nl ni {? ""} ? "not timed: no Liberty cell for [join $nl {, }]" : \
                "[get $s corners $c setup_slack] / [get $s corners $c hold_slack]"}]
        }
        lappend row [get $s power total_mw] "[get $d magic] / [get $d klayout] / [get $d klayout_lydrc]" [get $l result]
        lappend sign $row
        lappend times [list $n $u [get $r wall_s] [get $s wall_s] [get $d wall_s] [get $l wall_s]]
    }
}
set u0 [lindex $utils 0]
set ri [get [rec [blk_dir utfa $u0] route.rec] inputs]
set si [rec [blk_dir utfa $u0] sta.rec]
set rel [list $::utfa::root/ ""]

set t "# $name block: place and route, timing, power, sign-off\n\n"
append t "Written by flow/blockreport.tcl (make block). [spec block function];\n"
append t "blocks/$name/gen.tcl writes both netlists and says which cell goes where. The utfa netlist places\n"
append t "every Utfa cell where the kit netlist has kit adders (a 4:2 compressor as two kit fa_1); cells per master:\n\n"
set cu [blk_census [lindex [blk_netlist utfa] 0]]; set ck [blk_census [lindex [blk_netlist kit] 0]]
set rows {}
foreach m [lsort [dict keys [dict merge $cu $ck]]] {
    lappend rows [list $m [expr {[dict exists $cu $m] ? [dict get $cu $m] : 0}] [expr {[dict exists $ck $m] ? [dict get $ck $m] : 0}]]
}
append t [table {master utfa kit} $rows] \n
append t "OpenROAD flow/route.tcl, seed [spec block seed], layers [join [spec block routing_layers] -], core aspect [get $ri aspect].\n"
append t "Utfa inputs: [string map $rel [get $ri lef]], [string map $rel [get $ri site]]"
foreach c $corners { append t ", [string map $rel [get $si corners $c utfa_liberty]]" }
append t "; merged GDS with the cells' GDS from build/cells/.\n\n"
append t "## Routing\n\n"
append t "DRT violations: the last DRT-0199 count; pin access: #stdCellPinNoAp and DRT-0073 lines; GRT overflow: the\n"
append t "GRT-0096 total; after iteration 1: detailed_route's report of its 1st optimization iteration (the 0th is the\n"
append t "initial route), and of those the ones whose box touches a signal pin shape of an adder instance\n"
append t "([join [blk_adders] {, }]; flow/drtpins.tcl); iterations: DRT iterations run, the 0th included.\n"
append t "Placed utilisation: every instance (taps and antenna diodes included) over the core, before fill.\n\n"
append t [table {netlist {util %} {core um2} {placed util} {DRT violations} #stdCellPinNoAp DRT-0073 {GRT overflow} \
    {violations after iteration 1} {of them at adder pins} {DRT iterations}} $route] \n
append t "## Timing, power, sign-off\n\n"
set p [get $si power]
append t "Slack in ns from OpenSTA with OpenRCX parasitics (corner:RC"
foreach c $corners { append t " $c:[spec block corner_rc $c]" }
append t "), SDC from flow/sdc.tcl (clock period [spec block sdc clock_period] ns).\n"
append t "Total power at [get $p corner] (OpenSTA report_power, the same parasitics): the SDC's clock, every data input\n"
append t "at activity [get $p activity] (set_power_activity -input -activity [get $p activity]: transitions per clock period).\n"
append t "Sign-off: Magic drc(full) and the kit's two KLayout decks (sky130A_mr.drc; sky130A.lydrc with its front-end\n"
append t "group on) on the merged GDS; Magic extraction + netgen LVS.\n\n"
set head [list netlist {util %}]
foreach c $corners { lappend head "$c setup / hold slack" }
lappend head "[get $p corner] power mW" {DRC Magic / sky130A_mr.drc / sky130A.lydrc} LVS
append t [table $head $sign] \n

append t "## Bench: highest clean utilisation (make bench)\n\n"
set sw [expr {[file exists [dict get $o -sweep]] ? [utfa_read [dict get $o -sweep]] : {}}]
if {![llength $sw]} { lappend missing [dict get $o -sweep] }
set any [lindex [dict values $sw] 0]
append t "Routes at [get $any from] % and up in steps of [get $any step] (route.tcl -sweep 1, seed [get $any seed], the same flow) until\n"
append t "the first that does not route clean (clean: zero final DRT violations and zero pin-access failures).\n"
append t "From the committed record [string map $rel [dict get $o -sweep]].\n\n"
set rows {}
foreach n {utfa kit} {
    set c [get $sw $n clean]
    set core($n) [get $sw $n runs $c core_area]
    lappend rows [list $n $c $core($n) [get $sw $n runs $c placed_util] [get $sw $n fail] [get $sw $n why]]
}
append t [table {netlist {highest clean util %} {core um2 there} {placed util there} {first failing util %} why} $rows]
# The block designer's figure: the smallest core each netlist routes clean in, Utfa over kit.
if {[string is double -strict $core(utfa)] && [string is double -strict $core(kit)] && $core(kit) > 0} {
    append t "\nSmallest clean core, Utfa / kit: [format %.3f [expr {$core(utfa) / $core(kit)}]]\n"
} else {
    lappend missing "core area of the highest clean route in [dict get $o -sweep]"
}
utfa_write [dict get $o -out] $t

set tt "# $name block: wall seconds per step (this build; not committed)\n\n"
append tt [table {netlist {util %} route sta drc lvs} $times]
utfa_write [dict get $o -times] $tt
if {[llength $missing]} { puts "blockreport: missing records:\n[join [lsort -unique $missing] \n]"; exit 1 }
puts "blockreport: wrote [dict get $o -out]"
