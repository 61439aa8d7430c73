#!/usr/bin/env tclsh
# Characterizer: its Liberty is checked by the independent bench in verify/, which shares no code with it.
# Write the Liberty of one corner from the cells' characterization dicts:
#   tclsh flow/liberty.tcl CORNER CELL... ?-chardir DIR? ?-lef CELL=PATH ...? ?-out FILE?
# Library name utfa__<liberty>, units/thresholds/indices from the spec's `liberty` dict,
# operating conditions from the spec's corner, area from the cell's LEF SIZE.
# Defaults: char dicts build/char/CORNER/CELL.char.tcl, LEF build/cells/CELL/CELL.lef
# (else cells/CELL/CELL.lef), output build/lib/utfa__<liberty>.lib.
# Exit 0 = written, 2 = bad input.
source [file join [file dirname [info script]] common.tcl]

proc num {x} { format %.6g $x }

# "a, b, c" for a Liberty index or table row
proc row {xs} {
    set t {}
    foreach x $xs { lappend t [num $x] }
    return [join $t ", "]
}

# Area from the LEF's MACRO CELL ... SIZE W BY H
proc lef_area {file cell} {
    set in 0
    foreach line [split [utfa_read $file] \n] {
        if {[regexp "^\\s*MACRO\\s+$cell\\s*\$" $line]} { set in 1 }
        if {$in && [regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $line -> w h]} {
            return [expr {$w * $h}]
        }
        if {$in && [regexp "^\\s*END\\s+$cell\\s*\$" $line]} break
    }
    utfa_die "no SIZE for MACRO $cell" $file
}

# Library header: units, thresholds, corner, templates; all figures from the spec.
proc lib_header {name corner} {
    set L [spec liberty]
    set c [spec corners $corner]
    set oc [dict get $c liberty]; set vdd [dict get $c vdd]; set temp [dict get $c temperature]
    lassign [dict get $L capacitive_load_unit] cu_n cu_u
    set h "library (\"$name\") \{\n"
    append h "    technology (\"cmos\");\n"
    append h "    delay_model : \"[dict get $L delay_model]\";\n"
    foreach k {time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit} {
        append h "    $k : \"[dict get $L $k]\";\n"
    }
    append h "    capacitive_load_unit ($cu_n, \"$cu_u\");\n"
    foreach k {input_threshold_pct output_threshold_pct slew_lower_threshold_pct slew_upper_threshold_pct} {
        foreach e {rise fall} { append h "    ${k}_$e : [dict get $L $k];\n" }
    }
    append h "    slew_derate_from_library : [dict get $L slew_derate_from_library];\n"
    append h "    default_max_transition : [dict get $L default_max_transition];\n"
    # Each input pin one fanout load, as the kit's libraries declare (default_fanout_load 1.0): without
    # it OpenSTA counts a Utfa input as no load at all and the block's max_fanout limit sees none.
    append h "    default_fanout_load : 1.0;\n"
    append h "    nom_process : 1;\n    nom_temperature : $temp;\n    nom_voltage : $vdd;\n"
    append h "    operating_conditions (\"$oc\") {\n        process : 1;\n        temperature : $temp;\n"
    append h "        voltage : $vdd;\n        tree_type : \"balanced_tree\";\n    }\n"
    append h "    default_operating_conditions : \"$oc\";\n"
    foreach {p v} [list VGND 0 VNB 0 VPB $vdd VPWR $vdd] { append h "    voltage_map (\"$p\", $v);\n" }
    set i1 [row [dict get $L slew_index]]; set i2 [row [dict get $L load_index]]
    append h "    lu_table_template (\"utfa_delay_7x7\") {\n        variable_1 : input_net_transition;\n"
    append h "        variable_2 : total_output_net_capacitance;\n        index_1 (\"$i1\");\n        index_2 (\"$i2\");\n    }\n"
    append h "    power_lut_template (\"utfa_power_7x7\") {\n        variable_1 : input_transition_time;\n"
    append h "        variable_2 : total_output_net_capacitance;\n        index_1 (\"$i1\");\n        index_2 (\"$i2\");\n    }\n"
    return $h
}

# One 7x7 table group (row-major: slew rows, load columns).
proc table {ind kind tmpl slews loads vals} {
    set n [llength $loads]
    set t "$ind$kind (\"$tmpl\") {\n$ind    index_1 (\"[row $slews]\");\n$ind    index_2 (\"[row $loads]\");\n"
    set rows {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        lappend rows "\"[row [lrange $vals [expr {$i * $n}] [expr {$i * $n + $n - 1}]]]\""
    }
    append t "$ind    values ([join $rows ", \\\n$ind        "]);\n$ind}\n"
    return $t
}

proc pg_pins {} {
    set t ""
    foreach {p type extra} {
        VGND primary_ground {related_bias_pin : "VNB";}
        VNB  pwell          {physical_connection : "device_layer";}
        VPB  nwell          {physical_connection : "device_layer";}
        VPWR primary_power  {related_bias_pin : "VPB";}
    } {
        append t "        pg_pin (\"$p\") {\n            pg_type : \"$type\";\n            $extra\n"
        append t "            voltage_name : \"$p\";\n        }\n"
    }
    return $t
}

# Attributes a timing / internal_power group shares: related pin and condition.
proc group_cond {ind g {sdf 1}} {
    set t "${ind}related_pin : \"[dict get $g input]\";\n"
    if {[dict exists $g when]} {
        append t "${ind}when : \"[dict get $g when]\";\n"
        if {$sdf} { append t "${ind}sdf_cond : \"[dict get $g sdf_cond]\";\n" }
    }
    return $t
}

# A comment naming the side state a worst-state table KIND of group G came from ("" otherwise).
proc from_note {ind g kind} {
    if {![dict exists $g from $kind]} { return "" }
    return "$ind/* $kind: the worst side state at the datasheet point, [dict get $g from $kind] */\n"
}

proc lib_cell {ch area} {
    set cell [dict get $ch cell]
    set slews [dict get $ch slews]; set loads [dict get $ch loads]
    set t "    cell (\"$cell\") {\n        area : [num $area];\n"
    if {[dict exists $ch side_states]} {
        append t "        /* side states: [dict get $ch side_states] (flow/worst.tcl): one timing group per arc and sense, one internal_power per arc, each table from the side state named beside it */\n"
    }
    set sum 0.0
    foreach l [dict get $ch leakage] { set sum [expr {$sum + [lindex $l 1]}] }
    append t "        cell_leakage_power : [num [expr {$sum / [llength [dict get $ch leakage]]}]];\n"
    foreach l [dict get $ch leakage] {
        append t "        leakage_power () {\n            value : [num [lindex $l 1]];\n"
        append t "            when : \"[lindex $l 0]\";\n        }\n"
    }
    append t [pg_pins]
    foreach p [dict get $ch inputs] {
        set c [dict get $ch caps $p]
        set r [dict get $c rise]; set f [dict get $c fall]
        append t "        pin (\"$p\") {\n            direction : \"input\";\n"
        append t "            capacitance : [num [expr {($r + $f) / 2.0}]];\n"
        append t "            rise_capacitance : [num $r];\n            fall_capacitance : [num $f];\n"
        append t "            related_ground_pin : \"VGND\";\n            related_power_pin : \"VPWR\";\n        }\n"
    }
    foreach o [dict get $ch outputs] {
        append t "        pin (\"$o\") {\n            direction : \"output\";\n"
        append t "            function : \"([dict get $ch functions $o])\";\n"
        # the largest load characterized, whatever the index's order
        append t "            max_capacitance : [num [tcl::mathfunc::max {*}$loads]];\n"
        append t "            power_down_function : \"(!VPWR + VGND)\";\n"
        append t "            related_ground_pin : \"VGND\";\n            related_power_pin : \"VPWR\";\n"
        set ind "                "
        # a worst-side-state cell keeps its internal power per (input, output) apart
        set pgs [expr {[dict exists $ch power] ? [dict get $ch power] : [dict get $ch groups]}]
        foreach g $pgs {
            if {[dict get $g output] ne $o} continue
            append t "            internal_power () {\n[group_cond $ind $g 0]"
            foreach k {rise_power fall_power} {
                append t [from_note $ind $g $k][table $ind $k utfa_power_7x7 $slews $loads [dict get $g $k]]
            }
            append t "            }\n"
        }
        foreach g [dict get $ch groups] {
            if {[dict get $g output] ne $o} continue
            append t "            timing () {\n[group_cond $ind $g]"
            append t "${ind}timing_sense : \"[dict get $g sense]\";\n${ind}timing_type : \"combinational\";\n"
            foreach k {cell_rise rise_transition cell_fall fall_transition} {
                append t [from_note $ind $g $k][table $ind $k utfa_delay_7x7 $slews $loads [dict get $g $k]]
            }
            append t "            }\n"
        }
        append t "        }\n"
    }
    append t "    }\n"
    return $t
}

proc main {argv} {
    set corner [lindex $argv 0]
    if {$corner eq "" || ![dict exists [spec corners] $corner]} {
        utfa_die "usage: liberty.tcl CORNER CELL... ?-chardir DIR? ?-lef CELL=PATH? ?-out FILE? (corner '$corner' unknown)"
    }
    set cells {}; set lefs [dict create]
    set chardir [file join $::utfa::build char $corner]
    set name utfa__[spec corners $corner liberty]
    set out [file join $::utfa::build lib $name.lib]
    for {set i 1} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            -chardir { set chardir [lindex $argv [incr i]] }
            -out     { set out [lindex $argv [incr i]] }
            -lef     {
                if {![regexp {^([^=]+)=(.+)$} [lindex $argv [incr i]] -> c p]} { utfa_die "-lef wants CELL=PATH" }
                dict set lefs $c $p
            }
            default  { if {[string match -* $a]} { utfa_die "unknown option $a" }; lappend cells $a }
        }
    }
    if {![llength $cells]} { utfa_die "no cells given" }
    set text [lib_header $name $corner]
    foreach cell $cells {
        set f [file join $chardir $cell.char.tcl]
        set char {}
        source [must_exist $f]
        if {[dict get $char corner] ne $corner} { utfa_die "characterized at [dict get $char corner], not $corner" $f }
        if {[dict exists $lefs $cell]} {
            set lef [dict get $lefs $cell]
        } else {
            set lef [file join $::utfa::build cells $cell $cell.lef]
            if {![file exists $lef]} { set lef [file join $::utfa::root cells $cell $cell.lef] }
        }
        append text [lib_cell $char [lef_area [must_exist $lef] $cell]]
    }
    append text "\}\n"
    utfa_write $out $text
    puts "wrote $out"
}

# A file that must exist; returns its path.
proc must_exist {f} {
    if {![file exists $f]} { utfa_die "missing file" $f }
    return $f
}

# Sourced by the tests for its procs; run as a script it writes the Liberty.
if {[file normalize [info script]] eq [file normalize $::argv0]} { main $argv }
