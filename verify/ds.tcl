# Independent bench (verify/): shares no code with the characterizer (flow/characterize.tcl,
# flow/ngspice.tcl, flow/liberty.tcl); of flow/ it uses only common.tcl (paths, spec, tool runners).
# Datasheet rendering (from Liberty + LEF + CDL) and its check against the bench.
# Source after common.tcl and verify/lib.tcl. Rows are "| figure | unit | corner... |"; the
# figure names are what the bench check reads back, so keep them stable.

namespace eval ::vds {}

# Area (um^2) from LEF: SIZE w BY h of MACRO cell.
proc ::vds::lef_area {lef cell} {
    set t [utfa_read $lef]
    set i [string first "MACRO $cell\n" $t]
    if {$i < 0} { set i [string first "MACRO $cell " $t] }
    if {$i < 0 || ![regexp -start $i {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $t -> w h]} {
        utfa_die "no MACRO $cell SIZE" $lef
    }
    return [expr {$w * $h}]
}

# Devices in the schematic: X lines naming a sky130_fd_pr device, or M lines.
proc ::vds::cdl_devices {cdl cell} {
    set n 0; set in 0
    foreach line [split [string map [list "\n+" " "] [utfa_read $cdl]] \n] {
        set w [string tolower [lindex $line 0]]
        if {$w eq ".subckt"} { set in [expr {[lindex $line 1] eq $cell}]; continue }
        if {$w eq ".ends"} { set in 0; continue }
        if {$in && ([string match m* $w] || ([string match x* $w] && [string match *sky130_fd_pr__* $line]))} { incr n }
    }
    if {!$n} { utfa_die "no devices in subckt $cell" $cdl }
    return $n
}

# Figures of one corner from the Liberty: ordered dict "name" -> {unit value}.
proc ::vds::figures {lib func} {
    set slew [spec datasheet_point input_slew]; set load [spec datasheet_point load]
    set tu [dict get $lib units time]; set cu [dict get $lib units cap]
    set eu [expr {$cu * [dict get $lib units volt] ** 2}]
    set lu [dict get $lib units leak]
    set x [expr {$slew / $tu}]; set y [expr {$load / $cu}]
    set cell [dict get $lib cell]
    set pins [dict create]
    foreach p [vlib::groups $cell pin] { dict set pins [lindex $p 2] $p }
    set f [dict create]
    foreach kind {delay energy} gtype {timing internal_power} tpre {cell_ ""} tsuf {"" _power} unit {ps fJ} scale {1e3 1e3} {
        foreach out [dict get $func outputs] {
            if {![dict exists $pins $out]} { error "datasheet: no pin $out in the Liberty" }
            foreach in [dict get $func inputs] {
                foreach edge {rise fall} {
                    set vals {}
                    foreach g [vlib::groups [dict get $pins $out] $gtype] {
                        if {[vlib::attr $g related_pin] ne $in} continue
                        set tab [lindex [vlib::groups $g $tpre$edge$tsuf] 0]
                        # a group without its table is a broken Liberty, not a row to leave out
                        if {$tab eq ""} { error "datasheet: $out's $gtype group related to $in has no $tpre$edge$tsuf table" }
                        set u [expr {$kind eq "delay" ? $tu : $eu}]
                        lappend vals [expr {[vlib::lookup [vlib::table $lib $tab] $x $y] * $u * $scale}]
                    }
                    # worst over the states of the other inputs
                    if {[llength $vals]} { dict set f "$kind $in->$out $edge" [list $unit [tcl::mathfunc::max {*}$vals]] }
                }
            }
        }
    }
    set lk [lmap g [vlib::groups $cell leakage_power] { expr {[vlib::attr $g value] * $lu} }]
    if {![llength $lk]} { error "datasheet: no leakage_power in the Liberty" }
    dict set f "leakage min" [list nW [tcl::mathfunc::min {*}$lk]]
    dict set f "leakage avg" [list nW [expr {[tcl::mathop::+ {*}$lk] / [llength $lk]}]]
    dict set f "leakage max" [list nW [tcl::mathfunc::max {*}$lk]]
    foreach in [dict get $func inputs] {
        dict set f "input capacitance $in" [list fF [expr {[vlib::attr [dict get $pins $in] capacitance] * $cu * 1e3}]]
    }
    # the energy a driver supplies per rising edge of the pin: C x VDD^2 (its rise capacitance
    # where the Liberty gives one)
    set vdd [expr {[dict get $lib vdd] * [dict get $lib units volt]}]
    foreach in [dict get $func inputs] {
        set p [dict get $pins $in]
        set c [vlib::attr $p rise_capacitance [vlib::attr $p capacitance]]
        dict set f "driver energy $in" [list fJ [expr {$c * $cu * $vdd * $vdd * 1e3}]]
    }
    return $f
}

proc ::vds::fmt {unit v} {
    switch -- $unit {
        ps { format %.1f $v }
        fJ - fF { format %.3f $v }
        nW { format %.4g $v }
        um2 { format %.4f $v }
        default { return $v }
    }
}

# The datasheet text. LIBS: corner -> Liberty file.
proc ::vds::render {cell libs lef cdl} {
    set func [utfa_func $cell]
    set figs [dict create]; set names {}
    dict for {c file} $libs {
        set lib [vlib::load $file $cell]
        dict set figs $c [figures $lib $func]
        lappend names "$c = [file tail $file] ([format %g [dict get $lib vdd]] V, [spec corners $c temperature] C)"
    }
    set area [lef_area $lef $cell]; set dev [cdl_devices $cdl $cell]
    set fns [join [lmap {o e} [dict get $func functions] { set x "$o = $e" }] ", "]
    set L [list "# $cell datasheet" "" \
        "Function: $fns. Inputs [join [dict get $func inputs] {, }]; outputs [join [dict get $func outputs] {, }]." "" \
        "Generated by verify/datasheet.tcl from the Liberty ([join $names {; }]), the LEF (area) and the schematic (devices); do not edit by hand." "" \
        "Datasheet point: input slew [spec datasheet_point input_slew] ns (20-80 %), output load [spec datasheet_point load] pF. Delays 50 %-50 % per output edge; energy = internal energy per output transition of the arc (from the Liberty internal power; the load's C*V^2 is not included; an input edge that switches both outputs shares its energy equally between them); both are the worst over the states of the other inputs. Leakage over all input states, VPWR and VPB. Input capacitance per pin; driver energy = the energy the driver of a pin draws from its supply per rising edge of the pin (its rise capacitance x VDD^2), not in the cell's internal energy." "" \
        "Characterization: each input is driven by a kit cell (an active driver) through a wire capacitance, and the tables are indexed by the slew measured at the cell's pin (interpolated to the index slews)." ""]
    set corners [dict keys $libs]
    lappend L "| figure | unit | [join $corners { | }] |"
    lappend L "|[string repeat ---| [expr {[llength $corners] + 2}]]"
    foreach k [dict keys [dict get $figs [lindex $corners 0]]] {
        set unit [lindex [dict get $figs [lindex $corners 0] $k] 0]
        set vals [lmap c $corners { fmt $unit [lindex [dict get $figs $c $k] 1] }]
        lappend L "| $k | $unit | [join $vals { | }] |"
    }
    lappend L "| area | um2 | [join [lmap c $corners { fmt um2 $area }] { | }] |"
    lappend L "| devices | - | [join [lmap c $corners { set dev }] { | }] |"
    lappend L {*}[swing_lines $cell [file join $::utfa::root reports swing.md]]
    return [join $L \n]\n
}

# The swing summary of CELL from the swing report (its per-corner table), as text lines: per
# output and pass node the lowest high and highest low level over the input states, DC and by
# the settle time, and the worst settle times. Not a table: the figure rows above are the ones
# the bench reads back.
proc ::vds::swing_lines {cell file} {
    set lines [split [utfa_read $file] \n]
    set a [lsearch -exact $lines "## $cell"]
    if {$a < 0} { utfa_die "no section ## $cell" $file }
    set h [lsearch -start $a -glob $lines "| corner |*"]
    set names [lmap c [lrange [split [lindex $lines $h] |] 6 end-1] { lindex [string trim $c] 0 }]
    set pass [lindex $lines [expr {$a + 2}]]
    set L [list "" "Swing and settling (extracted cell, every corner; [file tail $file] has each input state). $pass" ""]
    for {set i [expr {$h + 2}]} {[string match "|*" [lindex $lines $i]]} {incr i} {
        set f [lmap c [lrange [split [lindex $lines $i] |] 1 end-1] { string trim $c }]
        lassign $f corner vdd lim so ss
        set nodes [join [lmap n $names v [lrange $f 5 end] { set x "$n $v" }] "; "]
        lappend L "- $corner ($vdd V): outputs settle by $so ns, supply current by $ss ns (limit $lim ns); lowest high / highest low level (V): $nodes."
    }
    return $L
}

# Parse a datasheet: dict corner -> dict figure -> {unit value}.
proc ::vds::parse {file} {
    set out [dict create]; set corners {}
    foreach line [split [utfa_read $file] \n] {
        if {![string match "|*" $line]} continue
        set cells [lmap x [lrange [split $line |] 1 end-1] { string trim $x }]
        if {[lindex $cells 0] eq "figure"} { set corners [lrange $cells 2 end]; continue }
        if {[string match -* [lindex $cells 0]]} continue
        foreach c $corners v [lrange $cells 2 end] { dict set out $c [lindex $cells 0] [list [lindex $cells 1] $v] }
    }
    return $out
}

# Check the datasheet figures of the bench's corner against the bench (rows go to vcheck).
proc ::vds::check {file res} {
    set tol $::vcheck::tol
    set corner [dict get $res meta corner]
    set ds [parse $file]
    if {![dict exists $ds $corner]} { vcheck::row "datasheet column $corner" none - 0; return }
    set leak [lmap b [dict get $res leak] { dict get $b power }]
    set n 0
    dict for {k uv} [dict get $ds $corner] {
        lassign $uv unit v
        if {![string is double -strict $v] && $k ne "devices"} { vcheck::row "datasheet $k" $v - 0 "not a number"; continue }
        if {[regexp {^(delay|energy) (\S+)->(\S+) (rise|fall)$} $k -> kind in out edge]} {
            set cs [lmap c [vcheck::cases $res $out $in d] { if {[dict get $c odir] eq $edge} { set c } else continue }]
            if {![llength $cs]} { vcheck::row "datasheet $k" $v none 0 "no such bench edge"; continue }
            if {$kind eq "delay"} {
                set b [expr {[tcl::mathfunc::max {*}[lmap c $cs { dict get $c delay }]] * 1e3}]
                set ok [vcheck::near $v $b [dict get $tol delay_rel] [expr {[dict get $tol delay_abs] * 1e3}]]
            } else {
                set b [expr {[tcl::mathfunc::max {*}[lmap c $cs { dict get $c energy }]] * 1e3}]
                set ok [vcheck::near $v $b [dict get $tol energy_rel] [expr {[dict get $tol energy_abs] * 1e3}]]
            }
        } elseif {[regexp {^leakage (min|avg|max)$} $k -> how]} {
            set b [expr {$how eq "avg" ? [tcl::mathop::+ {*}$leak] / [llength $leak] : [tcl::mathfunc::$how {*}$leak]}]
            set ok [vcheck::near $v $b [dict get $tol leak_rel] [dict get $tol leak_abs]]
        } elseif {[regexp {^input capacitance (\S+)$} $k -> in]} {
            set cs [lmap e [dict get $res edges] { if {[dict get $e input] eq $in} { dict get $e cin } else continue }]
            if {![llength $cs]} { vcheck::row "datasheet $k" $v none 0 "no such input"; continue }
            set lo [expr {[dict get $tol cap_low] * [tcl::mathop::+ {*}$cs] / [llength $cs] * 1e3}]
            set hi [expr {[dict get $tol cap_high] * [tcl::mathfunc::max {*}$cs] * 1e3}]
            set ok [expr {$v >= $lo && $v <= $hi}]
            set b [format "%.4g..%.4g" $lo $hi]
        } elseif {[regexp {^driver energy (\S+)$} $k -> in]} {
            # VDD x the charge the pin takes on a rising edge, over the states of the other inputs
            set vdd [dict get $res meta vdd]
            set cs [lmap e [dict get $res edges] { if {[dict get $e input] eq $in && [dict get $e dir] eq "rise"} { dict get $e cin } else continue }]
            if {![llength $cs]} { vcheck::row "datasheet $k" $v none 0 "no such input"; continue }
            set lo [expr {[dict get $tol cap_low] * [tcl::mathop::+ {*}$cs] / [llength $cs] * $vdd * $vdd * 1e3}]
            set hi [expr {[dict get $tol cap_high] * [tcl::mathfunc::max {*}$cs] * $vdd * $vdd * 1e3}]
            set ok [expr {$v >= $lo && $v <= $hi}]
            set b [format "%.4g..%.4g" $lo $hi]
        } elseif {$k eq "devices"} {
            set b [dict get $res meta devices]
            set ok [expr {$v == $b}]
        } elseif {$k eq "area"} {
            continue
        } else {
            vcheck::row "datasheet $k" $v - 0 "unknown figure"; continue
        }
        vcheck::row "datasheet $k" $v $b $ok $unit
        incr n
    }
    if {!$n} { vcheck::row "datasheet figures" none - 0 "no figures for $corner" }
}
