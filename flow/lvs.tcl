#!/usr/bin/env tclsh
# LVS of a cell: the extraction of its GDS (flow/extract.tcl: the GDS read back into Magic, the
# view that ships) against the CDL (a schematic written apart from the layout), with netgen.
# Pass only on "Circuits match uniquely." as the last final result, no property errors, empty
# bad nets and bad elements in the JSON (netgen always exits 0), and no signal label that
# names two unconnected pieces (ext2spice would merge them by name and hide the open), and the
# ports of the CDL's .subckt line in the order of the extraction's (netgen matches the top cell's
# pins by name, so it would pass two ports exchanged in that line alone). A failed
# extraction, a netgen that fails or a report or JSON it did not finish is a FAIL with its reason.
# A FAIL also lists each property error netgen reports and each top-cell pin it matched to a pin
# of another name.
# Two checks netgen's verdict cannot make:
# - net names: netgen matches internal nets by topology alone, so two internal labels exchanged
#   still match; after the match, each net the layout names (a label; Magic's own names hold a #)
#   must be matched to the schematic net of that name (netgen's `matching node`, asked in the
#   same session). OUT/lvs.nets lists the match of every layout net.
# - contact columns (flow/contacts.py on the GDS): every diffusion contact column holds as many
#   licon cuts as the design rules fit where its diffusion and li1 overlap; a lost cut of two
#   leaves the node connected, so nothing else sees it. OUT/contacts.rpt lists every column.
# Usage: tclsh flow/lvs.tcl CELL ?-gds PATH | -mag PATH? ?-cdl PATH? ?-out DIR?
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] extract.tcl]
source [file join [file dirname [info script]] devcount.tcl]   ;# netlist_lines
source [file join [file dirname [info script]] physical.tcl]   ;# phys_python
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

# The nets of .subckt CELL in the layout netlist FILE: its ports and every device terminal.
proc layout_nets {file cell} {
    set nets [subckt_ports $file $cell]
    set in 0
    foreach {at line} [netlist_lines $file] {
        set w [lsearch -all -inline -not -glob [regexp -all -inline {\S+} $line] *=*]
        if {[string equal -nocase [lindex $w 0] .subckt]} { set in [string equal -nocase [lindex $w 1] $cell]; continue }
        if {[string equal -nocase [lindex $w 0] .ends]} { set in 0; continue }
        if {$in && [string toupper [string index [lindex $w 0] 0]] eq "X"} { lappend nets {*}[lrange $w 1 end-1] }
    }
    lsort -unique $nets
}

# The netgen session: LVS as `netgen -batch lvs` runs it, then, in the same session, the schematic
# net netgen matched to each layout net, one line "UTFA_NET layout schematic" each (schematic ""
# where netgen names none), between UTFA_NETS_BEGIN and UTFA_NETS_END.
proc netgen_script {cell layout cdl report nets} {
    set t "lvs [list "$layout $cell"] [list "$cdl $cell"] [list [file join [utfa_kit] libs.tech/netgen/sky130A_setup.tcl]] [list $report] -json\n"
    append t "puts UTFA_NETS_BEGIN\n"
    append t "foreach n [list $nets] {\n"
    append t "    if {\[catch {netgen::matching node \$n} m\]} { set m {} }\n"
    append t "    puts \[list UTFA_NET \$n \$m\]\n}\nputs UTFA_NETS_END\n"
    return $t
}

# Reasons from netgen's net matches in its LOG (netgen_script): a layout net named by a label
# that netgen matched to a schematic net of another name, or to none. Writes the matches to NETS.
proc net_names {log nets} {
    set text [utfa_read $log]
    set a [string first "\nUTFA_NETS_BEGIN\n" $text]; set b [string first "\nUTFA_NETS_END" $text]
    if {$a < 0 || $b < $a} { return [list "net names: netgen did not report its net matches ($log)"] }
    set why {}; set rows {}
    foreach line [split [string range $text $a $b] \n] {
        if {[lindex $line 0] ne "UTFA_NET"} continue
        lassign [lrange $line 1 2] n m
        lappend rows [format "%-16s %s" $n [expr {$m eq "" ? "-" : $m}]]
        if {[string first # $n] >= 0} continue   ;# Magic's own name: no label to hold to the schematic
        if {$m eq ""} {
            lappend why "net names: netgen matched no schematic net to layout net $n"
        } elseif {$m ne $n} {
            lappend why "net names: layout net $n is the schematic's net $m"
        }
    }
    utfa_write $nets "# layout net, the schematic net netgen matched to it (flow/lvs.tcl)\n[join $rows \n]\n"
    return $why
}

# The design rules that set how many cuts a contact column holds (um), from the kit's Magic tech
# file: licon.1 cut size, licon.2 spacing, licon.5a / licon.5c diffusion enclosure (all round / in
# one direction), li.5 li1 enclosure in one direction, licon.11 cut to standard-cell gate.
proc contact_rules {} {
    set f [file join [utfa_kit] libs.tech magic sky130A.tech]
    set t [utfa_read $f]
    set q {\s*\\?\s*}
    set vals {}
    foreach {rule pattern} [list \
            licon.1  "\\swidth ndc/li (\\d+) \"\[^\"\]*\\(licon\\.1\\)\"" \
            licon.2  "\\sspacing allndiffcont allndiffcont (\\d+) touching_ok$q\"\[^\"\]*\\(licon\\.2\\)\"" \
            licon.5a "\\ssurround ndc/a \\S+ (\\d+) absence_illegal$q\"\[^\"\]*\\(licon\\.5a\\)\"" \
            licon.5c "\\ssurround ndc/a \\S+ (\\d+) directional$q\"\[^\"\]*\\(licon\\.5c\\)\"" \
            li.5     "\\ssurround ndc/li,\\S+$q\\S+ (\\d+) directional$q\"\[^\"\]*diffusion contact\[^\"\]*\\(li\\.5\\)\"" \
            licon.11 "\\sspacing ndc,pdc scnfet\\S* (\\d+) touching_illegal$q\"\[^\"\]*standard cell gate\[^\"\]*\\(licon\\.11\\)\""] {
        if {![regexp $pattern $t -> v]} { error "the kit's Magic tech file has no $rule rule in the form expected ($f)" }
        lappend vals [expr {$v / 1000.0}]   ;# nm
    }
    return $vals
}

# Reasons a diffusion contact column of GDS holds fewer licon cuts than fit (flow/contacts.py);
# its listing goes to RPT. A run that lists no column, or a cut it cannot place in a column, fails.
proc contact_columns {cell gds rpt} {
    if {[catch {contact_rules} rules]} { return [list "contacts: $rules"] }
    # run here, not through phys_py: its exit on bad input would end LVS without a verdict
    set py [file join $::utfa::root flow contacts.py]
    if {[catch {exec -ignorestderr [phys_python] $py $gds $cell {*}$rules 2>@1} res]} { return [list "contacts: $py failed: $res"] }
    utfa_write $rpt "# diffusion contact columns of $cell ($gds), flow/contacts.py; rules $rules um\n$res\n"
    if {![regexp -line {^SUMMARY columns (\d+) short (\d+)$} $res -> ncol nshort]} { return [list "contacts: contacts.py gave no summary ($rpt)"] }
    set why {}
    if {$ncol == 0} { lappend why "contacts: no diffusion contact column found in $gds" }
    foreach {- x y} [regexp -all -inline -line {^UNCOVERED x (\S+) y (\S+)$} $res] {
        lappend why "contacts: the licon cut at x $x y $y um is not covered across its width by source/drain diffusion and li1"
    }
    set short 0
    foreach {- x y0 y1 n m} [regexp -all -inline -line {^COLUMN x (\S+) y (\S+) (\S+) kind \S+ cuts (\d+) fit (\d+) .*$} $res] {
        if {$n < $m} { incr short; lappend why "contacts: column at x $x um on diffusion $y0..$y1 um holds $n licon cuts where $m fit" }
    }
    if {$short != $nshort} { lappend why "contacts: contacts.py counts $nshort short columns and lists $short ($rpt)" }
    return $why
}

# Reasons the layout (KIND PATH, as flow/extract.tcl takes it) does not match CDL; none = match.
proc lvs_cell {cell kind path cdl out} {
    set report [file join $out lvs.out]
    set nets [file join $out lvs.nets]
    set crpt [file join $out contacts.rpt]
    file delete -force $report [file rootname $report].json $nets $crpt
    if {[catch {extract_cell $cell $kind $path $out} log]} { return [list "extraction: $log"] }
    # the labels of the cell as read back from its GDS
    set why {}
    foreach name [repeated_signal_labels [file join $out extract $cell.mag]] { lappend why "signal $name is labelled more than once" }
    foreach name [split_labels $log] { lappend why "label $name is attached to unconnected pieces" }
    set layout [file join $out $cell.lvs.spice]
    lappend why {*}[port_order $cell $cdl $layout]
    # the GDS that was extracted (flow/extract.tcl writes a -mag layout to one first)
    set gds [expr {$kind eq "mag" ? [file join $out extract mag $cell.gds] : $path}]
    lappend why {*}[contact_columns $cell $gds $crpt]
    if {[catch {layout_nets $layout $cell} lnets]} { return [lappend why "net names: $lnets"] }
    set script [utfa_write [file join $out lvs.netgen.tcl] [netgen_script $cell $layout $cdl $report $lnets]]
    set ng [file join $out lvs.netgen.log]
    if {[catch {utfa_run $ng netgen -batch source $script} err]} {
        return [lappend why $err]
    }
    set verdict [lvs_verdict $report [file rootname $report].json]
    lappend why {*}$verdict
    # names are held to the schematic on a match; on a mismatch netgen's pairing is no reference
    if {![llength $verdict]} { lappend why {*}[net_names $ng $nets] }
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
