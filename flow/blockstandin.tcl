# Throw-away stand-ins for the Utfa inputs of the block flow, written only under build/:
#   build/block/standin/utfa_dh.lef      SITE utfa_dh (from spec template)
#   build/block/standin/utfa_ha_1.lef    a double-height abstract: rails per spec, li1 pins
#   build/block/standin/utfa__<lib>.lib  the kit ha_1 Liberty entry renamed utfa_ha_1
# Used by route.tcl/sta.tcl only while tech/utfa_dh.lef, cells/utfa_ha_1/utfa_ha_1.lef and
# lib/utfa__*.lib do not exist. Not a sign-off input: no GDS, so no DRC/LVS on it.
source [file join [file dirname [info script]] blocklib.tcl]

set out [file join $::utfa::build block standin]
file mkdir $out
set t [spec template]
set h [dict get $t cell_height]; set sw [dict get $t site_width]

utfa_write [file join $out utfa_dh.lef] "VERSION 5.7 ;
SITE [dict get $t site_name]
  SYMMETRY [dict get $t site_symmetry] ;
  CLASS [dict get $t site_class] ;
  SIZE $sw BY $h ;
END [dict get $t site_name]
END LIBRARY
"

# 6 sites wide; pins are vertical li1 bars on li1 tracks inside the lower row.
set w [format %.3f [expr {6 * $sw}]]
set rw [expr {[dict get $t rail_width] / 2.0}]
proc rect {x0 y0 x1 y1} { format "        RECT %.3f %.3f %.3f %.3f ;" $x0 $y0 $x1 $y1 }
set pins ""
foreach {name dir x} {A INPUT 0.23 B INPUT 0.69 COUT OUTPUT 1.61 SUM OUTPUT 2.53} {
    set ant [expr {$dir eq "INPUT" ? "ANTENNAGATEAREA 0.252" : "ANTENNADIFFAREA 0.429"}]
    append pins "  PIN $name\n    DIRECTION $dir ;\n    USE SIGNAL ;\n    $ant ;\n    PORT\n      LAYER li1 ;\n"
    append pins [rect [expr {$x - 0.085}] 0.85 [expr {$x + 0.085}] 1.87] "\n    END\n  END $name\n"
}
set rails ""
foreach {net y} [dict get $t rails] { lappend railys($net) $y }
foreach net {VGND VPWR} {
    set use [expr {$net eq "VGND" ? "GROUND" : "POWER"}]
    append rails "  PIN $net\n    DIRECTION INOUT ;\n    USE $use ;\n    SHAPE ABUTMENT ;\n"
    foreach y $railys($net) {
        append rails "    PORT\n      LAYER met1 ;\n" [rect 0 [expr {$y - $rw}] $w [expr {$y + $rw}]] "\n    END\n"
    }
    append rails "  END $net\n"
}
lassign [dict get $t nwell_band] n0 n1
append rails "  PIN VNB\n    DIRECTION INOUT ;\n    USE GROUND ;\n    PORT\n      LAYER pwell ;\n" \
    [rect 0 -0.19 $w 0.24] "\n    END\n  END VNB\n"
append rails "  PIN VPB\n    DIRECTION INOUT ;\n    USE POWER ;\n    PORT\n      LAYER nwell ;\n" \
    [rect -0.19 $n0 [expr {$w + 0.19}] $n1] "\n    END\n  END VPB\n"
utfa_write [file join $out utfa_ha_1.lef] "VERSION 5.7 ;
MACRO utfa_ha_1
  CLASS CORE ;
  FOREIGN utfa_ha_1 ;
  ORIGIN 0 0 ;
  SIZE $w BY $h ;
  SYMMETRY [dict get $t macro_symmetry] ;
  SITE [dict get $t site_name] ;
$pins$rails  OBS
    LAYER li1 ;
[rect 0 -0.085 $w 0.085]
[rect 0 [expr {$h - 0.085}] $w [expr {$h + 0.085}]]
  END
END utfa_ha_1
END LIBRARY
"

# Liberty: the kit header and its ha_1 cell group, renamed; area scaled to the stand-in.
set kitlib [file join [utfa_kit] libs.ref sky130_fd_sc_hd lib]
foreach c [spec ci_corners] {
    set lib [spec corners $c liberty]
    set text [utfa_read [file join $kitlib [spec corners $c kit_liberty].lib]]
    set head [string range $text 0 [expr {[string first "    cell (" $text] - 1}]]
    set s [string first {    cell ("sky130_fd_sc_hd__ha_1")} $text]
    set e [string first "\n    cell (" $text [expr {$s + 10}]]
    set cell [string range $text $s $e]
    regsub {library \("[^"]*"\)} $head "library (\"utfa__$lib\")" head
    regsub {sky130_fd_sc_hd__ha_1} $cell utfa_ha_1 cell
    regsub {area : [0-9.]+;} $cell "area : [format %.4f [expr {$w * $h}]];" cell
    utfa_write [file join $out utfa__$lib.lib] "$head$cell\}\n"
}
puts "standin: wrote $out"
