#!/usr/bin/env tclsh
# LVS of a cell: the extraction of its GDS (flow/extract.tcl: the GDS read back into Magic, the
# view that ships) against the hand-written CDL, with netgen.
# Pass only on "Circuits match uniquely." as the last final result, no property errors, empty
# bad nets and bad elements in the JSON (netgen always exits 0), and no signal label that
# names two unconnected pieces (ext2spice would merge them by name and hide the open), and the
# ports of the CDL's .subckt line in the order of the extraction's (netgen matches the top cell's
# pins by name, so it would pass two ports exchanged in that line alone). A failed
# extraction, a netgen that fails or a report or JSON it did not finish is a FAIL with its reason.
# A FAIL also lists each property error netgen reports and each top-cell pin it matched to a pin
# of another name.
# Usage: tclsh flow/lvs.tcl CELL ?-gds PATH | -mag PATH? ?-cdl PATH? ?-out DIR?
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] extract.tcl]
source [file join [file dirname [info script]] devcount.tcl]   ;# netlist_lines
package require json

# Signal names labelled more than once in a .mag (power nets may have one label per rail).
proc repeated_signal_labels {mag} {
    set count [dict create]
    foreach line [split [utfa_read $mag] \n] {
        if {[regexp {^[fr]label \S+ .* (\S+)$} $line -> name]} { dict incr count $name }
    }
    set bad {}
    dict for {name n} $count {
        if {$n > 1 && $name ni {VGND VNB VPB VPWR}} { lappend bad $name }
    }
    return $bad
}

# The ports of .subckt CELL in netlist FILE, in order (`+` continuation lines joined, name=value
# parameters left out). An error if FILE is missing or has no .subckt CELL line.
proc subckt_ports {file cell} {
    if {![file isfile $file]} { error "no file $file" }
    foreach {at line} [netlist_lines $file] {
        set w [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $w 0] .subckt] && [string equal -nocase [lindex $w 1] $cell]} {
            return [lrange [lsearch -all -inline -not -glob $w *=*] 2 end]
        }
    }
    error "$file has no .subckt $cell line"
}

# Reasons the ports of .subckt CELL in the schematic CDL are not those of the LAYOUT netlist in the
# same order; none = the same. Magic writes the extraction's ports in the order of the port indices
# the painting script gives them (the spec's pin order), and a netlist with no .subckt CELL line is
# a reason too.
proc port_order {cell cdl layout} {
    set why {}
    foreach {what file} [list schematic $cdl layout $layout] {
        if {[catch {subckt_ports $file $cell} p]} {
            lappend why "port order: $what: $p"
        } else {
            set ports($what) $p
        }
    }
    if {![llength $why] && $ports(schematic) ne $ports(layout)} {
        lappend why "port order: schematic $ports(schematic) vs layout $ports(layout)"
    }
    return $why
}

# The reasons netgen gives in its report TEXT: each property error (the device pair, the property,
# both values, netgen's delta and cutoff) and each top-cell pin it matched to another name, e.g.
#   sky130_fd_pr__nfet_01v8:9 vs. sky130_fd_pr__nfet_01v8:MN0:
#    w circuit1: 0.65   circuit2: 0.66   (delta=1.53%, cutoff=1%)
#   A                                          |COUT **Mismatch**
proc netgen_reasons {text} {
    set why {}; set pair ""
    foreach line [split $text \n] {
        if {[regexp {^(\S+ vs\. \S+):$} $line -> pair]} continue
        if {$pair ne "" && [regexp {^ (\S+ circuit1: .*\S)} $line -> p]} {
            lappend why "property error: $pair: [regsub -all {\s+} $p { }]"; continue
        }
        set pair ""
        if {[regexp {^(.*\S)\s*\|(.*\S) \*\*Mismatch\*\*} $line -> a b]} {
            lappend why "pin mismatch: layout $a, schematic $b"
        }
    }
    return $why
}

# Read netgen's report and JSON; return a list of reasons it is not a clean match.
proc lvs_verdict {report json} {
    set why {}
    if {![file exists $report]} { return [list "netgen wrote no report ($report)"] }
    set text [utfa_read $report]
    set finals [regexp -all -inline {Final result: [^\n]*} $text]
    if {![llength $finals]} { return [list "netgen wrote no final result ($report)"] }
    if {[lindex $finals end] ne "Final result: Circuits match uniquely."} {
        lappend why "netgen: [lindex $finals end]"
    }
    if {[string match "*Property errors*" $text]} { lappend why "property errors" }
    lappend why {*}[netgen_reasons $text]
    if {![file exists $json] || [catch {json::json2dict [utfa_read $json]} cs]} {
        return [lappend why "netgen's JSON is missing or unreadable ($json)"]
    }
    foreach c $cs {
        foreach key {badnets badelements} {
            if {[dict exists $c $key] && [llength [dict get $c $key]]} {
                lappend why "$key: [string range [dict get $c $key] 0 200]"
            }
        }
    }
    return $why
}

# Reasons the layout (KIND PATH, as flow/extract.tcl takes it) does not match CDL; none = match.
proc lvs_cell {cell kind path cdl out} {
    set report [file join $out lvs.out]
    file delete -force $report [file rootname $report].json
    if {[catch {extract_cell $cell $kind $path $out} log]} { return [list "extraction: $log"] }
    # the labels of the cell as read back from its GDS
    set why {}
    foreach name [repeated_signal_labels [file join $out extract $cell.mag]] { lappend why "signal $name is labelled more than once" }
    foreach name [split_labels $log] { lappend why "label $name is attached to unconnected pieces" }
    lappend why {*}[port_order $cell $cdl [file join $out $cell.lvs.spice]]
    if {[catch {utfa_run [file join $out lvs.netgen.log] netgen -batch lvs \
            "[file join $out $cell.lvs.spice] $cell" "$cdl $cell" \
            [file join [utfa_kit] libs.tech/netgen/sky130A_setup.tcl] $report -json} err]} {
        return [lappend why $err]
    }
    lappend why {*}[lvs_verdict $report [file rootname $report].json]
    return $why
}

if {[info script] eq $::argv0} {
    set o [utfa_opts $argv {-gds "" -mag "" -cdl "" -out ""}]
    set cell [dict get $o cell]
    set out [file normalize [utfa_opt $o -out [utfa_celldir $cell]]]
    lassign [extract_input $o] kind path
    set cdl [expr {[dict get $o -cdl] ne "" ? [file normalize [dict get $o -cdl]] : [file join [utfa_cellsrc $cell] $cell.cdl]}]
    file mkdir $out
    # no verdict of an earlier run survives this one
    set rpt [file join $out lvs.rpt]
    file delete -force $rpt
    set why [lvs_cell $cell $kind $path $cdl $out]
    if {[llength $why]} {
        utfa_write $rpt "LVS $cell: FAIL\n[join $why \n]\n"
        puts "LVS $cell: FAIL"; foreach w $why { puts "  $w" }
        exit 1
    }
    utfa_write $rpt "LVS $cell: match\n"
    puts "LVS $cell: Circuits match uniquely"
}
