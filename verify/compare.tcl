#!/usr/bin/env tclsh
# Independent bench (verify/): shares no code with the characterizer (flow/characterize.tcl,
# flow/ngspice.tcl, flow/liberty.tcl); of flow/ it uses only common.tcl (paths, spec, tool runners).
# Gate 13: the independent bench run on a Utfa cell and on its kit counterpart (Magic-extracted
# from the kit GDS by flow/kit_extract.tcl), side by side at the datasheet point.
#   tclsh verify/compare.tcl ?-o FILE? ?-lef-CELL P? CELL ...
#   tclsh verify/compare.tcl -diff COMMITTED REGENERATED   -> exit 0 equal within the Liberty regen
#       tolerance (spec liberty_regen_rel, or liberty_regen_abs_ns for ps rows), 1 otherwise
#       (also when a figure is not a real number)
# Each cell is set beside the kit cells of its `compare` entry (cells/CELL/CELL.func.tcl), on the
# outputs the kit cell has; a kit cell that two or more of the cells name gets a summary section
# with one line per cell (ratios to that kit cell). Reads build/bench/CELL/CORNER/results.tcl and
# build/compare/CELL/KITCELL/CORNER/results.tcl for each CI corner; area from the cell's LEF
# (default cells/CELL/CELL.lef) and the kit LEF.
# A `compare` entry may name a composite of kit cells instead: cells/CELL/NAME.sp, simulated on
# the kit cells' extractions (flow/kit_composite.tcl writes build/compare/CELL/NAME/NAME.spice).
# Default output build/verify/compare.md (`make verify-update` copies it to reports/).
# Exit 0 written, 2 bad input.
source [file join [file dirname [info script]] .. flow common.tcl]
source [file join $::utfa::root verify lib.tcl]
source [file join $::utfa::root verify check.tcl]
source [file join $::utfa::root verify ds.tcl]

proc results {file} {
    if {![file exists $file]} { utfa_die "no bench results (make bench runs)" $file }
    set bench {}
    if {[catch {source $file} err]} { utfa_die "bench results do not read: $err" $file }
    if {[catch {dict get $bench errors}]} { utfa_die "bench results: `bench` is not a results dict" $file }
    if {[llength [dict get $bench errors]]} { utfa_die "bench errors: [dict get $bench errors]" $file }
    return $bench
}

# Figures of one bench result on outputs OUTS (default: all it has): ordered dict
# name -> {unit value}; worst over side states. FULL: the outputs compared are all of both cells'
# (then the energy per input transition, which counts every output an edge switches, is comparable).
proc bench_figures {res {outs ""} {full 0}} {
    set f [dict create]
    set slews [lmap e [dict get $res edges] { dict get $e d slew }]
    dict set f "bench input slew (mean)" [list ps [expr {[tcl::mathop::+ {*}$slews] / [llength $slews] * 1e3}]]
    set m [dict get $res meta]
    set vdd [dict get $m vdd]
    if {$outs eq ""} { set outs [dict get $m outputs] }
    # per energy row, the driver energy of the row's input edges (worst state), summed below
    set drv {}
    foreach kind {delay energy} key {delay energy} unit {ps fJ} {
        foreach out $outs {
            foreach in [dict get $m inputs] {
                foreach edge {rise fall} {
                    set cs [lmap c [vcheck::cases $res $out $in d] { if {[dict get $c odir] eq $edge} { set c } else continue }]
                    if {![llength $cs]} continue
                    dict set f "$kind $in->$out $edge" [list $unit [expr {[tcl::mathfunc::max {*}[lmap c $cs { dict get $c $key }]] * 1e3}]]
                    if {$kind eq "energy"} { lappend drv [expr {[tcl::mathfunc::max {*}[lmap c $cs { dict get $c drv }]] * 1e3}] }
                }
            }
        }
    }
    if {$full} {
        # every input edge in every state: supply energy less C*V^2 of the outputs it raised
        set cv2 [expr {[dict get $m load] * $vdd * $vdd}]
        set es [lmap e [dict get $res edges] {
            set r [llength [lsearch -all -exact [lmap {o x} [dict get $e d outs] { dict get $x dir }] rise]]
            expr {[dict get $e e_supply] - $r * $cv2}
        }]
        dict set f "mean energy per input transition" [list fJ [expr {[tcl::mathop::+ {*}$es] / [llength $es] * 1e3}]]
    }
    set lk [lmap b [dict get $res leak] { dict get $b power }]
    dict set f "leakage min" [list nW [tcl::mathfunc::min {*}$lk]]
    dict set f "leakage avg" [list nW [expr {[tcl::mathop::+ {*}$lk] / [llength $lk]}]]
    dict set f "leakage max" [list nW [tcl::mathfunc::max {*}$lk]]
    foreach in [dict get $m inputs] {
        set cs [lmap e [dict get $res edges] { if {[dict get $e input] eq $in} { dict get $e cin } else continue }]
        dict set f "input capacitance $in" [list fF [expr {[tcl::mathop::+ {*}$cs] / [llength $cs] * 1e3}]]
    }
    # the energy the driver supplies per rising edge of the pin (VDD x its charge), state average
    foreach in [dict get $m inputs] {
        set qs [lmap e [dict get $res edges] { if {[dict get $e input] eq $in && [dict get $e dir] eq "rise"} { dict get $e cin } else continue }]
        dict set f "driver energy $in" [list fJ [expr {[tcl::mathop::+ {*}$qs] / [llength $qs] * $vdd * $vdd * 1e3}]]
    }
    dict set f devices [list - [dict get $m devices]]
    # the summary: worst delay per output and over all, energy summed over every arc and edge
    foreach out $outs {
        dict set f "worst delay ->$out" [list ps [tcl::mathfunc::max {*}[figs_of $f "delay *->$out *"]]]
    }
    dict set f "worst delay" [list ps [tcl::mathfunc::max {*}[figs_of $f "worst delay ->*"]]]
    dict set f "input capacitance (worst pin)" [list fF [tcl::mathfunc::max {*}[figs_of $f "input capacitance *"]]]
    set total [tcl::mathop::+ {*}[figs_of $f "energy *"]]
    set dsum [tcl::mathop::+ {*}$drv]
    dict set f "total energy" [list fJ $total]
    dict set f "driver energy" [list fJ $dsum]
    dict set f "total energy (driver included)" [list fJ [expr {$total + $dsum}]]
    dict set f PDP [list fJ*ns [expr {($total + $dsum) * [lindex [dict get $f "worst delay"] 1] * 1e-3}]]
    return $f
}

# Values of the figures whose names match PATTERN.
proc figs_of {f pattern} {
    lmap k [dict keys $f $pattern] { lindex [dict get $f $k] 1 }
}

# The cell's kit counterparts: kit cell -> pin map (kit pin -> cell pin).
proc counterparts {cell} {
    set f [utfa_func $cell]
    if {![dict exists $f compare]} { utfa_die "$cell has no compare entry" [file join [utfa_cellsrc $cell] $cell.func.tcl] }
    return [dict get $f compare]
}

# Area of the kit counterpart KC of CELL: a kit cell's from the kit LEF; a composite's
# (cells/CELL/KC.sp, X-instances of kit cells) the sum of its instances'.
proc kit_area {cell kc kitlef} {
    set sp [file join [utfa_cellsrc $cell] $kc.sp]
    if {![file exists $sp]} { return [vds::lef_area $kitlef $kc] }
    set a 0.0
    foreach line [split [utfa_read $sp] \n] {
        if {[regexp -nocase {^\s*x} $line]} { set a [expr {$a + [vds::lef_area $kitlef [lindex $line end]]}] }
    }
    return $a
}

# The ratios Utfa / kit of the ratio tables and the summary, in this order.
set ratio_keys {area "worst delay ->*" "mean energy per input transition" "total energy (driver included)" PDP "input capacitance (worst pin)" "leakage avg"}
set summary_keys {area "worst delay" "total energy (driver included)" PDP "input capacitance (worst pin)" "leakage avg"}

# The section of CELL beside kit cell KC: both cells' figures per corner, then their ratios.
# Returns {lines ratios}; ratios: corner -> figure -> Utfa / kit.
proc side_by_side {cell kc lef kitlef corners} {
    set figs [dict create]
    set area [list [vds::lef_area $lef $cell] [kit_area $cell $kc $kitlef]]
    foreach c $corners {
        set kr [results [file join $::utfa::build compare $cell $kc $c results.tcl]]
        set own [results [file join $::utfa::build bench $cell $c results.tcl]]
        set full [expr {[lsort [dict get $kr meta outputs]] eq [lsort [dict get $own meta outputs]]}]
        dict set figs $kc $c [dict merge [dict create area [list um2 [lindex $area 1]]] [bench_figures $kr "" $full]]
        # the cell on the outputs the kit cell has
        dict set figs $cell $c [dict merge [dict create area [list um2 [lindex $area 0]]] [bench_figures $own [dict get $kr meta outputs] $full]]
    }
    set keys [dict keys [dict get $figs $kc [lindex $corners 0]]]
    set cols {}
    foreach c $corners { lappend cols "$cell $c" "$kc $c" }
    set L [list "## $cell vs $kc" "" "| figure | unit | [join $cols { | }] |" "|[string repeat ---| [expr {[llength $cols] + 2}]]"]
    foreach k $keys {
        set unit [lindex [dict get $figs $kc [lindex $corners 0] $k] 0]
        set vals {}
        foreach c $corners {
            foreach x [list $cell $kc] { lappend vals [fmt4 $unit [lindex [dict get $figs $x $c $k] 1]] }
        }
        lappend L "| $k | $unit | [join $vals { | }] |"
    }
    set ratios [dict create]
    foreach c $corners {
        foreach pat [lsort -unique [concat $::ratio_keys $::summary_keys]] {
            foreach k [lsearch -all -inline -glob $keys $pat] {
                dict set ratios $c $k [expr {[lindex [dict get $figs $cell $c $k] 1] / [lindex [dict get $figs $kc $c $k] 1]}]
            }
        }
    }
    lappend L "" "| ratio $cell / $kc | unit | [join $corners { | }] |" "|[string repeat ---| [expr {[llength $corners] + 2}]]"
    foreach pat $::ratio_keys {
        foreach k [lsearch -all -inline -glob $keys $pat] {
            lappend L "| $k | - | [join [lmap c $corners { format %.3f [dict get $ratios $c $k] }] { | }] |"
        }
    }
    return [list $L $ratios]
}

# Summary sections: each kit cell that two or more of CELLS are compared with (their `compare`
# entries, in the order first named), one table per corner, one line per cell with its ratios to
# that kit cell. RATIOS: cell -> kit cell -> corner -> figure -> ratio.
proc summary {cells ratios corners} {
    set by [dict create]
    foreach cell $cells {
        dict for {kc -} [dict get $ratios $cell] { dict lappend by $kc $cell }
    }
    set L {}
    dict for {kc users} $by {
        if {[llength $users] < 2} continue
        lappend L "## Summary beside $kc" "" \
            "Each Utfa cell compared with $kc, as ratios Utfa / kit from the sections above: worst delay over the outputs compared, total energy and PDP with the driver energy included, input capacitance of the worst pin." ""
        foreach c $corners {
            lappend L "| $c: cell / $kc | unit | [join $::summary_keys { | }] |" "|[string repeat ---| [expr {[llength $::summary_keys] + 2}]]"
            foreach cell $users {
                lappend L "| $cell | - | [join [lmap k $::summary_keys { format %.3f [dict get $ratios $cell $kc $c $k] }] { | }] |"
            }
            lappend L ""
        }
    }
    return $L
}

proc fmt4 {unit v} { expr {$unit eq "-" ? $v : [format %.4g $v]} }

# Table rows of a report: list of {section label cells...}.
proc report_rows {file} {
    set rows {}; set sec ""
    foreach line [split [utfa_read $file] \n] {
        if {[string match "## *" $line]} { set sec $line; continue }
        if {![string match "|*" $line] || [string match "|---*" $line]} continue
        lappend rows [list $sec {*}[lmap x [lrange [split $line |] 1 end-1] { string trim $x }]]
    }
    return $rows
}

# Compare two reports; returns the list of problems.
proc report_diff {a b} {
    set rel [spec tolerances liberty_regen_rel]; set absps [expr {[spec tolerances liberty_regen_abs_ns] * 1e3}]
    set ra [report_rows $a]; set rb [report_rows $b]
    set bad {}
    if {[llength $ra] != [llength $rb] || ![llength $ra]} { return [list "row count [llength $ra] vs [llength $rb]"] }
    foreach x $ra y $rb {
        set what "[lindex $x 0] [lindex $x 1]"
        if {[lrange $x 0 2] ne [lrange $y 0 2] || [llength $x] != [llength $y]} { lappend bad "row differs: $x | $y"; continue }
        if {[lindex $x 2] eq "unit"} { if {$x ne $y} { lappend bad "header differs" }; continue }
        set unit [lindex $x 2]
        foreach u [lrange $x 3 end] v [lrange $y 3 end] {
            set real 1
            foreach n [list $u $v] {
                if {![string is double -strict $n] || [regexp -nocase {nan|inf} $n]} {
                    lappend bad "$what: '$n' is not a real number"
                    set real 0
                }
            }
            if {!$real} continue
            set lim [expr {max($rel * abs($v), $unit eq "ps" ? $absps : 0.0)}]
            if {abs($u - $v) > $lim} { lappend bad "$what: $u vs $v (limit $lim $unit)" }
        }
    }
    return $bad
}

proc compare_main {argv} {
    if {[lindex $argv 0] eq "-diff"} {
        if {[llength $argv] != 3} { utfa_die "usage: compare.tcl -diff COMMITTED REGENERATED" }
        set bad [report_diff [lindex $argv 1] [lindex $argv 2]]
        foreach b $bad { puts "FAIL $b" }
        puts "compare -diff: [llength $bad] problems"
        exit [expr {[llength $bad] ? 1 : 0}]
    }
    set out [file join $::utfa::build verify compare.md]
    set cells {}; set lefs [dict create]
    for {set k 0} {$k < [llength $argv]} {incr k} {
        set a [lindex $argv $k]
        if {$a eq "-o"} { set out [lindex $argv [incr k]]; continue }
        if {[regexp {^-lef-(.+)$} $a -> c]} { dict set lefs $c [lindex $argv [incr k]]; continue }
        if {[string match -* $a]} { utfa_die "unknown option $a" }
        lappend cells $a
    }
    if {![llength $cells]} { utfa_die "usage: compare.tcl ?-o FILE? ?-lef-CELL P? CELL ..." }
    set kitlef [file join [utfa_kit] libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
    set corners [spec ci_corners]
    set L [list "# Utfa cells beside their kit counterparts" "" \
        "Generated by verify/compare.tcl from the independent bench (verify/bench.tcl): each cell's Magic extraction with parasitic C (the kit cell extracted from the kit GDS the same way), driven by kit inverters (an active driver) near the datasheet slew [spec datasheet_point input_slew] ns, load [spec datasheet_point load] pF on every output. Corners: [join [lmap c $corners { set x "$c = [spec corners $c liberty]" }] {, }]. Delay 50 %-50 %, energy = internal energy per output transition (supply energy less C*V^2 of the rising loads, shared equally between the outputs an input edge switches), both the worst over the states of the other inputs; leakage over all input states (VPWR + VPB); area from the LEFs. A kit cell with fewer outputs (maj3 for COUT, xor3 for SUM) is compared on those arcs only, its pins named as the Utfa cell's; its energy per transition is then not shared with a second output. A composite of kit cells (a cell's folder holds its netlist, e.g. two fa_1 wired as a 4:2 compressor) is simulated on the kit cells' extractions; its area is the sum of theirs. Mean energy per input transition, where both cells are compared on all their outputs: the supply energy of an input edge less C*V^2 of the outputs it raised, the mean over every input, edge and state of the other inputs. Total energy: the sum of the energy rows. Driver energy of a pin: the energy its driver draws from the supply per rising edge, VDD x the charge the pin takes (state average); the driver energy of an energy row is that of the row's input edge (none for a falling input; shared between the outputs like the internal energy; the worst state), and \"driver energy\" is their sum. Total energy (driver included) = total energy + driver energy; PDP = total energy (driver included) x worst delay (over the outputs compared). Input capacitance (worst pin): the largest pin's. The ratio table divides the Utfa cell's figure by the kit cell's; a kit cell compared with two or more Utfa cells gets a summary section of those ratios at the end. Simulated figures, not Liberty." ""]
    set ratios [dict create]
    foreach cell $cells {
        set lef [expr {[dict exists $lefs $cell] ? [dict get $lefs $cell] : [file join [utfa_cellsrc $cell] $cell.lef]}]
        dict for {kc map} [counterparts $cell] {
            lassign [side_by_side $cell $kc $lef $kitlef $corners] lines r
            lappend L {*}$lines ""
            dict set ratios $cell $kc $r
        }
    }
    lappend L {*}[summary $cells $ratios $corners]
    utfa_write $out "[string trimright [join $L \n] \n]\n"
    puts "compare: [join $cells { }] -> $out"
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} { compare_main $::argv }
