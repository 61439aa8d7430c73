# Gate: every Utfa (double-height) instance sits on a utfa_dh row whose bottom rail is VGND.
# The rail comes from the single-height unithd rows: a row in orientation N (R0) has VGND at its
# bottom, FS (MX) has VPWR there; a double-height cell must start on an N row, span the FS row
# above it, and lie inside a utfa_dh row at its own y. Reads DEF text, so it needs no tool.
#   tclsh flow/rowaudit.tcl -def FILE | -odb FILE ?-cells GLOB?   exit 0 pass, 1 fail (faults
#   printed), 2 bad input. An ODB is first written out as DEF by openroad (beside it, .audit.def).
# From another Tcl script (e.g. inside openroad): source it, call `rowaudit DEF ?GLOB?`, which
# returns a list of fault lines (empty = pass).
set ::rowaudit_lib 1

proc rowaudit_parse {text} {
    set rows {}; set comps {}
    foreach {- name site x y o n} [regexp -all -inline \
        {ROW\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(\S+)\s+DO\s+(\d+)} $text] {
        regexp [subst -nocommands {ROW\\s+$name\\s+\\S+\\s+\\S+\\s+\\S+\\s+\\S+\\s+DO\\s+\\d+\\s+BY\\s+\\d+\\s+STEP\\s+(\\d+)}] $text -> step
        lappend rows [list $name $site $x $y $o $n $step]
    }
    set s [string first "COMPONENTS" $text]
    set e [string first "END COMPONENTS" $text]
    foreach {- inst master x y o} [regexp -all -inline -- \
        {-\s+(\S+)\s+(\S+)\s+[^;]*?\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)} \
        [string range $text $s $e]] {
        lappend comps [list $inst $master $x $y $o]
    }
    set dbu 1000
    regexp {UNITS\s+DISTANCE\s+MICRONS\s+(\d+)} $text -> dbu
    return [list $rows $comps $dbu]
}

proc rowaudit {def {glob utfa_*}} {
    set fh [open $def]; set text [read $fh]; close $fh
    lassign [rowaudit_parse $text] rows comps dbu
    if {![llength $rows]} { return [list "$def: no ROW statements"] }
    set single {}; set dh {}
    foreach r $rows {
        lassign $r name site x y o n step
        if {$site eq "unithd"} { dict lappend single $y $r } elseif {$site eq "utfa_dh"} { lappend dh $r }
    }
    set rowh {}
    foreach r $rows { if {[lindex $r 1] eq "unithd"} { set rowh 2720; break } }
    set faults {}; set count 0
    foreach c $comps {
        lassign $c inst master x y o
        if {![string match $glob $master]} continue
        incr count
        set where "$inst ($master at [expr {$x / double($dbu)}],[expr {$y / double($dbu)}] $o)"
        # the unithd row at the cell's bottom gives the bottom rail
        if {![dict exists $single $y]} {
            lappend faults "$where: no unithd row at its bottom edge"; continue
        }
        set bo [lindex [dict get $single $y] 0 4]
        if {$bo ne "N"} { lappend faults "$where: bottom rail is VPWR (unithd row orientation $bo)" }
        set yt [expr {$y + [spec_rowh $dbu]}]
        if {![dict exists $single $yt] || [lindex [dict get $single $yt] 0 4] ne "FS"} {
            lappend faults "$where: the row above is not an FS row (no VPWR mid / VGND top)"
        }
        set ok 0
        foreach r $dh {
            lassign $r name site rx ry ro rn step
            if {$ry == $y && $x >= $rx && $x < $rx + $rn * $step} { set ok 1; break }
        }
        if {!$ok} { lappend faults "$where: not inside a utfa_dh row" }
    }
    if {!$count} { lappend faults "$def: no instance of $glob" }
    return $faults
}

# Row height in DEF units, from the spec when it is loaded, else the kit's 2.72 um.
proc spec_rowh {dbu} {
    set h 2.72
    if {[info exists ::utfa_spec]} { set h [dict get $::utfa_spec template row_height] }
    return [expr {round($h * $dbu)}]
}

if {[info exists ::argv0] && [file tail $::argv0] eq "rowaudit.tcl"} {
    source [file join [file dirname [info script]] common.tcl]
    set o [dict create -def "" -odb "" -cells utfa_*]
    foreach {k v} $argv {
        if {![dict exists $o $k]} { utfa_die "unknown option $k" }
        dict set o $k $v
    }
    set def [dict get $o -def]
    if {[dict get $o -odb] ne ""} {
        set odb [file normalize [dict get $o -odb]]
        if {![file exists $odb]} { utfa_die "missing ODB" $odb }
        set def [file rootname $odb].audit.def
        set tcl [file rootname $odb].audit.tcl
        utfa_write $tcl "read_db {$odb}\nwrite_def {$def}\n"
        if {[catch {exec openroad -no_init -exit $tcl < /dev/null >& [file rootname $odb].audit.log}]} {
            utfa_die "openroad could not write DEF from the ODB" $odb
        }
    }
    if {$def eq "" || ![file exists $def]} { utfa_die "rowaudit: give -def FILE (missing '$def')" }
    set f [rowaudit $def [dict get $o -cells]]
    if {[llength $f]} { puts "rowaudit: FAIL [llength $f] fault(s):\n[join $f \n]"; exit 1 }
    puts "rowaudit: pass ($def)"
}
