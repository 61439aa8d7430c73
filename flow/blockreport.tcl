# Writes build/block/block.md (committed as reports/block.md by make block-update): the block's figures per netlist and density, read from the records
# of route.tcl, sta.tcl, blockdrc.tcl and blocklvs.tcl in build/block/<netlist>_<util>/.
#   tclsh flow/blockreport.tcl ?-out FILE?
# Exit 0 = written with every figure present, 1 = a record is missing (named), 2 = bad input.
source [file join [file dirname [info script]] blocklib.tcl]

set o [blk_opts [dict create -out [file join $::utfa::build block block.md]] $argv]
set rows {}; set missing {}
proc rec {dir name} {
    set f [file join $dir $name]
    if {![file exists $f]} { upvar missing m; lappend m $f; return {} }
    return [utfa_read $f]
}
proc get {d args} { expr {[dict exists $d {*}$args] ? [dict get $d {*}$args] : "?"} }
set corners [spec block signoff_corners]
foreach n {utfa kit} {
    foreach u [spec block utilisations] {
        set dir [blk_dir $n $u]
        set r [rec $dir route.rec]; set s [rec $dir sta.rec]
        set d [rec $dir drc.rec]; set l [rec $dir lvs.rec]
        set row [list $n $u [get $r core_area] [get $r placed_util] [get $r drt_violations] [get $r pin_noap] [get $r grt_overflow]]
        foreach c $corners { lappend row "[get $s corners $c setup_slack] / [get $s corners $c hold_slack]" }
        lappend row "[get $d magic] / [get $d klayout]" [get $l result]
        lappend rows $row
    }
}
set ri [get [rec [blk_dir utfa [lindex [spec block utilisations] 0]] route.rec] inputs]
set t "# utfa_mac4 block: place and route, timing, sign-off\n\n"
append t "Written by flow/blockreport.tcl (make block). acc <= acc + a*b, 4x4 bits, 10-bit accumulator;\n"
append t "the utfa netlist places every Utfa cell ([join [utfa_cells] {, }]) where the kit netlist has kit\n"
append t "adders (blocks/utfa_mac4/gen.tcl says which goes where).\n"
append t "OpenROAD flow/route.tcl, seed [spec block seed], layers [join [spec block routing_layers] -], core aspect [get $ri aspect];\n"
append t "slack in ns from OpenSTA with OpenRCX parasitics (corner:RC"
foreach c $corners { append t " $c:[spec block corner_rc $c]" }
append t "), SDC from flow/sdc.tcl.\n"
set si [get [rec [blk_dir utfa [lindex [spec block utilisations] 0]] sta.rec] corners]
set rel [list $::utfa::root/ ""]
append t "Utfa inputs: [string map $rel [get $ri lef]], [string map $rel [get $ri site]]"
foreach c $corners { append t ", [string map $rel [get $si $c utfa_liberty]]" }
append t "; merged GDS with the cells' GDS from build/cells/.\n"
append t "\n| netlist | util % | core um2 | placed util | DRT violations | #stdCellPinNoAp | GRT overflow |"
foreach c $corners { append t " $c setup / hold slack |" }
append t " DRC Magic / KLayout | LVS |\n|"
foreach - [lindex $rows 0] { append t "---|" }
append t "\n"
foreach row $rows { append t "| [join $row { | }] |\n" }
utfa_write [dict get $o -out] $t
if {[llength $missing]} { puts "blockreport: missing records:\n[join $missing \n]"; exit 1 }
puts "blockreport: wrote [dict get $o -out]"
