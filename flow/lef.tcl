#!/usr/bin/env tclsh
# Writes the cell's LEF abstract with Magic and checks it against the template.
#   tclsh flow/lef.tcl CELL ?-mag PATH? ?-out PATH?   (defaults build/cells/CELL/CELL.{mag,lef})
#   tclsh flow/lef.tcl CELL -check PATH               (only check an existing LEF)
# The .mag carries LEFclass, LEFsite, LEFsymmetry and FIXED_BBOX from the painting run; `lef write
# -toplayer` gives signal pins on li1, supplies on met1, VNB/VPB on the wells. Exit 0/1/2.
source [file join [file dirname [info script]] common.tcl]

proc nm {um} { expr {int(round($um * 1000.0))} }

# Parse LEF text into a dict of macros: NAME -> {class .. site .. symmetry {..} origin {x y}
# size {w h} pins {PIN -> {direction .. use .. ports {{LAYER {rect..}} ..}}} obs {{LAYER {rect..}}}}
# Rectangles are {x1 y1 x2 y2} in integer nm. FILE names the source in error messages.
proc lef_parse {text {file LEF}} {
    regsub -all -line {#.*$} $text {} text
    set tok [regexp -all -inline {\S+} $text]
    set n [llength $tok]
    set macros [dict create]
    for {set i 0} {$i < $n} {incr i} {
        if {[lindex $tok $i] ne "MACRO"} continue
        set name [lindex $tok [incr i]]
        set m [dict create class "" site "" symmetry {} origin {0 0} size {} pins {} obs {}]
        set pin ""; set port ""; set layer ""; set in ""
        while {[incr i] < $n} {
            set t [lindex $tok $i]
            switch -- $t {
                CLASS    { if {$in eq ""} { dict set m class [lindex $tok [incr i]] } }
                SITE     { dict set m site [lindex $tok [incr i]] }
                SYMMETRY { set s {}; while {[set t [lindex $tok [incr i]]] ne ";"} { lappend s $t }
                           dict set m symmetry $s }
                ORIGIN   { dict set m origin [list [nm [lindex $tok $i+1]] [nm [lindex $tok $i+2]]]; incr i 2 }
                SIZE     { dict set m size [list [nm [lindex $tok $i+1]] [nm [lindex $tok $i+3]]]; incr i 3 }
                PIN      { set pin [lindex $tok [incr i]]; set in pin
                           dict set m pins $pin [dict create direction "" use SIGNAL ports {}] }
                DIRECTION { if {$in eq "pin"} { dict set m pins $pin direction [lindex $tok [incr i]] } }
                USE      { if {$in eq "pin"} { dict set m pins $pin use [lindex $tok [incr i]] } }
                PORT     { set in port; set port {} }
                OBS      { set in obs; set port {} }
                LAYER    { set layer [lindex $tok [incr i]]; lappend port [list $layer {}] }
                RECT     {
                    set r {}
                    foreach k {1 2 3 4} { lappend r [nm [lindex $tok $i+$k]] }
                    incr i 4
                    if {![llength $port]} { error "$file: RECT before LAYER in $name" }
                    set last [lindex $port end]
                    lset port end 1 [concat [lindex $last 1] [list $r]]
                }
                POLYGON  { error "$file: POLYGON in $name is not supported by the Utfa checks" }
                END      {
                    set what [lindex $tok [incr i]]
                    if {$in eq "port"} {
                        dict set m pins $pin ports [concat [dict get $m pins $pin ports] [list $port]]
                        set in pin; incr i -1
                    } elseif {$in eq "obs"} {
                        dict set m obs $port; set in ""; incr i -1
                    } elseif {$in eq "pin" && $what eq $pin} {
                        set in ""
                    } elseif {$what eq $name} {
                        break
                    } else { incr i -1 }
                }
            }
        }
        dict set macros $name $m
    }
    return $macros
}

proc lef_macro {file cell} {
    if {[catch {lef_parse [utfa_read $file] $file} macros]} { utfa_die $macros $file }
    if {![dict exists $macros $cell]} { utfa_die "no MACRO $cell" $file }
    return [dict get $macros $cell]
}

# Layer -> rectangles of a pin (all its ports) or of the OBS list.
proc lef_shapes {portlist} {
    set out [dict create]
    foreach p $portlist {
        foreach lr $p { dict lappend out [lindex $lr 0] {*}[lindex $lr 1] }
    }
    return $out
}

# Checks of the LEF header and supply pins; returns failure messages.
proc lef_failures {m} {
    set f {}
    set h [nm [spec template cell_height]]
    set sw [nm [spec template site_width]]
    foreach {key want} [list class [spec template site_class] site [spec template site_name] \
                            symmetry [spec template macro_symmetry] origin {0 0}] {
        if {[dict get $m $key] ne $want} { lappend f "[string toupper $key] is '[dict get $m $key]', want '$want'" }
    }
    lassign [dict get $m size] w hh
    if {$hh != $h} { lappend f "SIZE height $hh nm, want $h nm" }
    if {$w eq "" || $w <= 0 || $w % $sw} { lappend f "SIZE width $w nm is not a multiple of $sw nm" }
    set pins [dict get $m pins]
    # Each rail of the spec must be one PORT rectangle of its net, full width, rail_width tall.
    set rw [nm [spec template rail_width]]
    set want [dict create]
    foreach {net y} [spec template rails] {
        dict lappend want $net [list 0 [expr {[nm $y] - $rw/2}] $w [expr {[nm $y] + $rw/2}]]
    }
    foreach net [dict keys $want] {
        set use [expr {$net eq "VGND" ? "GROUND" : "POWER"}]
        if {![dict exists $pins $net]} { lappend f "no PIN $net"; continue }
        set p [dict get $pins $net]
        if {[dict get $p use] ne $use} { lappend f "PIN $net USE [dict get $p use], want $use" }
        set sh [lef_shapes [dict get $p ports]]
        set got [expr {[dict exists $sh met1] ? [lsort [dict get $sh met1]] : {}}]
        if {$got ne [lsort [dict get $want $net]]} {
            lappend f "PIN $net met1 {$got} is not its rails {[dict get $want $net]}"
        }
    }
    foreach {net layer} {VNB pwell VPB nwell} {
        if {![dict exists $pins $net]} { lappend f "no PIN $net"; continue }
        if {[dict keys [lef_shapes [dict get $pins $net ports]]] ne $layer} {
            lappend f "PIN $net is not on $layer only"
        }
    }
    return $f
}

# Pin names of the LEF against the ports of the cell's hand schematic (.subckt line of the CDL).
proc cdl_failures {m cdl cell} {
    set text [string map {"\n+" " "} [utfa_read $cdl]]
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        utfa_die "no .subckt $cell" $cdl
    }
    set ports [lsearch -all -inline -not [regexp -all -inline {\S+} $ports] *=*]
    set pins [dict keys [dict get $m pins]]
    if {[lsort $ports] ne [lsort $pins]} {
        return [list "LEF pins {[lsort $pins]} differ from the CDL ports {[lsort $ports]} of $cdl"]
    }
    return {}
}

# Run Magic's lef write on MAG into OUT (log beside OUT as NAME.lefwrite.magic.log).
proc lef_write {cell mag out} {
    if {![file exists $mag]} { utfa_die "no .mag (build the cell first)" $mag }
    set dir [file dirname $out]
    file mkdir $dir
    set base [file rootname $out]
    file delete $out
    utfa_magic $dir [file tail $base].lefwrite "load [list [file rootname [file normalize $mag]]]
select top cell
lef write [list [file normalize $base]] -toplayer"
    if {![file exists $out]} { utfa_die "Magic wrote no LEF (log $base.lefwrite.magic.log)" $mag }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set o [utfa_opts $argv {-mag "" -out "" -check ""}]
    set cell [dict get $o cell]
    set dir [utfa_celldir $cell]
    set mag [utfa_opt $o -mag [file join $dir $cell.mag]]
    set out [utfa_opt $o -out [file join $dir $cell.lef]]
    set check [dict get $o -check]
    set wrote [expr {$check eq ""}]
    if {$wrote} { lef_write $cell $mag $out; set check $out }
    set m [lef_macro $check $cell]
    set fails [lef_failures $m]
    set cdl [file join $::utfa::root cells $cell $cell.cdl]
    if {[file exists $cdl]} { lappend fails {*}[cdl_failures $m $cdl $cell] }
    foreach m $fails { puts "FAIL lef $cell: $m" }
    if {[llength $fails]} {
        # A LEF that fails is kept for reading as .bad, never left to look built.
        if {$wrote} { file rename -force $out $out.bad; puts "kept as $out.bad" }
        exit 1
    }
    puts "lef $cell: pass ($check)"
}
