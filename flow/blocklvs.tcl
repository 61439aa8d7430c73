# Gate: LVS of a block's merged GDS against its routed netlist.
# Layout: Magic extraction of the merged GDS (cells without devices marked LEFview, no
# parasitics, `ext2spice lvs`). Reference: route.tcl's lvs.v (write_verilog -include_pwr_gnd,
# fill/tap removed) + the kit spice + every Utfa cell's CDL (-cdl takes a list).
#   tclsh flow/blocklvs.tcl NETLIST UTIL ?-gds F? ?-ref F? ?-cdl F? ?-out DIR?
# Pass = netgen's last "Final result" is "Circuits match uniquely.", no property errors and
# empty badnets/badelements in its JSON (netgen always exits 0); a FAIL names the nets netgen could
# not match. A GDS without the top cell fails unextracted; a reference without the top module or a
# CDL without a .subckt is bad input. Exit 0 pass, 1 fail, 2 bad input.
set here [file dirname [file normalize [info script]]]
source [file join $here blocklib.tcl]
package require json

set which [lindex $argv 0]; set util [lindex $argv 1]
lassign [blk_netlist $which] - top
set dir [blk_dir $which $util]
set o [blk_opts [dict create -gds [file join $dir merged.gds] -ref [file join $dir lvs.v] \
    -cdl [blk_views cdl] -out $dir] [lrange $argv 2 end]]
foreach k {-gds -ref -cdl} {
    dict set o $k [lmap f [dict get $o $k] { file normalize $f }]
    foreach f [dict get $o $k] { if {![file exists $f]} { utfa_die "missing input" $f } }
}
# netgen takes a reference without the top module (an empty file, say) and only then finds nothing
# to compare: the reference must define it, and each CDL a subcircuit
set ref [dict get $o -ref]
if {![regexp "(^|\n)\\s*module\\s+$top\\M" [utfa_read $ref]]} { utfa_die "the reference netlist defines no module $top" $ref }
foreach f [dict get $o -cdl] {
    if {![regexp -nocase -line {^\s*\.subckt\s} [utfa_read $f]]} { utfa_die "the CDL defines no .subckt" $f }
}
set kit [utfa_kit]
set out [file normalize [dict get $o -out]]
set edir [file join $out lvs_magic]; file delete -force $edir; file mkdir $edir
set lay [file join $edir $top.spice]

# Magic: the device-less cells (fill, tap, generated vias) become LEFview, i.e. abstract
set gds [dict get $o -gds]
set t0 [clock milliseconds]
set script "cd [list $edir]\n[blk_magic_gds $gds $top]"
append script [subst -nocommands {
    foreach c [cellname list allcells] {
        if {[regexp {__(fill|tapvpwrvgnd|decap)_|^VIA_} \$c]} {
            load \$c
            property LEFview TRUE
        }
    }
    load $top
    select top cell
    extract path $edir
    extract do local
    extract no capacitance
    extract no coupling
    extract no resistance
    extract no length
    extract all
    ext2spice lvs
    ext2spice blackbox on
    ext2spice -o $lay
}]
set log [utfa_magic $edir lvs_extract $script]
if {[blk_magic_notop $log]} { puts "blocklvs $which $util: FAIL\nnot extracted: no cell $top in $gds"; exit 1 }
if {![file exists $lay]} { puts "blocklvs $which $util: FAIL\nno extracted netlist; Magic log $edir/lvs_extract.magic.log"; exit 1 }

# netgen: reference = kit spice + Utfa CDL + the routed Verilog, all in one netlist set
set res [file join $out lvs.out]; set json [file join $out lvs.json]
file delete $res $json
utfa_write [file join $out lvs.netgen.tcl] [subst {
    set lay \[readnet spice $lay\]
    set ref \[readnet spice [file join $kit libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]\]
[join [lmap c [dict get $o -cdl] { set x "    readnet spice $c \$ref" }] \n]
    readnet verilog [dict get $o -ref] \$ref
    lvs "\$lay $top" "\$ref $top" [file join $kit libs.tech netgen sky130A_setup.tcl] $res -json
}]
blk_run [file join $out lvs.netgen.log] netgen -batch source [file join $out lvs.netgen.tcl]
set bad {}
set text [expr {[file exists $res] ? [utfa_read $res] : ""}]
set finals [regexp -all -inline -line {^Final result:.*$} $text]
if {![llength $finals]} { lappend bad "no Final result in $res" } \
elseif {![string match "*Circuits match uniquely.*" [lindex $finals end]]} { lappend bad [lindex $finals end] }
if {[regexp {Property errors} $text]} { lappend bad "property errors" }
# per circuit, the names of the nets (elements) netgen could not match, on both sides
if {![file exists $json] || [catch {json::json2dict [utfa_read $json]} circuits]} { lappend bad "no readable JSON $json" } else {
    foreach c $circuits {
        foreach k {badnets badelements} {
            if {![dict exists $c $k] || ![llength [dict get $c $k]]} continue
            set names [lsort -unique [concat {*}[lmap e [dict get $c $k] { concat {*}[lmap side $e { lmap x $side { lindex $x 0 } }] }]]]
            lappend bad "$k in [expr {[dict exists $c name] ? [join [lsort -unique [dict get $c name]] /] : "?"}]: [join $names {, }]"
        }
    }
}
utfa_write [file join $out lvs.rec] [dict create result [expr {[llength $bad] ? "fail" : "match"}] \
    final [lindex $finals end] gds [dict get $o -gds] ref [dict get $o -ref] \
    wall_s [blk_since $t0]]
if {[llength $bad]} { puts "blocklvs $which $util: FAIL\n[join $bad \n]"; exit 1 }
puts "blocklvs $which $util: pass ([lindex $finals end])"
