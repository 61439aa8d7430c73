# Independent bench (verify/): shares no code with the characterizer (flow/characterize.tcl,
# flow/ngspice.tcl, flow/liberty.tcl); of flow/ it uses only common.tcl (paths, spec, tool runners).
# Liberty reading for the verification area (bench, datasheet, compare): an own small parser,
# independent of the characterization code. Source after common.tcl.
# A parsed group is {G type args body}; body items are {G ...} groups, {A name value} simple
# attributes and {C name args} complex attributes. Strings lose their quotes.

namespace eval ::vlib {
    # braces as data, kept out of brace-counted code
    variable LB "\x7b" RB "\x7d"
}

# Tokens: quoted strings, punctuation, bare words. Comments and line continuations removed.
proc ::vlib::tokens {text} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {\\\s*\n} $text { } text
    regexp -all -inline {"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+} $text
}

proc ::vlib::unq {t} {
    if {[string index $t 0] eq "\""} { return [string range $t 1 end-1] }
    return $t
}

# Parse statements from token list starting at index i until a closing brace or the end; returns {body i}.
proc ::vlib::parse_body {toks i} {
    set body {}
    set n [llength $toks]
    while {$i < $n} {
        set t [lindex $toks $i]
        if {$t eq $::vlib::RB} { return [list $body [expr {$i + 1}]] }
        if {$t eq ";"} { incr i; continue }
        set name $t
        set nx [lindex $toks [expr {$i + 1}]]
        if {$nx eq ":"} {
            # simple attribute: value tokens up to ';'
            set j [expr {$i + 2}]; set val {}
            while {$j < $n && [lindex $toks $j] ni [list ";" $::vlib::RB]} { lappend val [unq [lindex $toks $j]]; incr j }
            lappend body [list A $name [join $val " "]]
            set i $j
            continue
        }
        if {$nx ne "("} { error "liberty: unexpected token '$nx' after '$name' (token $i)" }
        set j [expr {$i + 2}]; set args {}
        while {$j < $n && [lindex $toks $j] ne ")"} {
            set a [lindex $toks $j]
            if {$a ne ","} { lappend args [unq $a] }
            incr j
        }
        incr j
        if {[lindex $toks $j] eq $::vlib::LB} {
            lassign [parse_body $toks [expr {$j + 1}]] sub j
            lappend body [list G $name $args $sub]
        } else {
            lappend body [list C $name $args]
        }
        set i $j
    }
    return [list $body $i]
}

# The text of group `cell (NAME)` in a Liberty text (brace matched), or "" if absent.
proc ::vlib::cut_cell {text cell} {
    if {![regexp -indices "cell\\s*\\(\\s*\"?[string map {. \\.} $cell]\"?\\s*\\)\\s*\\x7b" $text m]} { return "" }
    set s [lindex $m 0]; set depth 0
    set i [expr {[lindex $m 1]}]
    set n [string length $text]
    # scan braces from the opening one
    for {} {$i < $n} {incr i} {
        set c [string index $text $i]
        if {$c eq $::vlib::LB} { incr depth } elseif {$c eq $::vlib::RB} {
            incr depth -1
            if {$depth == 0} { return [string range $text $s $i] }
        }
    }
    error "liberty: unbalanced braces in cell $cell"
}

# Load one cell of a Liberty file. Returns a dict:
#   units {time ns-factor cap pF-factor leak nW-factor volt} templates {name {v1 v2 i1 i2}} cell GROUP
# Only the library header (text before the first cell) and the named cell are parsed, so the
# kit's 13 MB Liberty reads in well under a second.
proc ::vlib::load {file cell} {
    if {![file exists $file]} { utfa_die "no Liberty file" $file }
    set text [utfa_read $file]
    set first [string first "cell (" $text]
    if {$first < 0} { regexp -indices {cell\s*\(} $text m; set first [lindex $m 0] }
    set head [string range $text 0 [expr {$first - 1}]]
    set ctext [cut_cell $text $cell]
    if {$ctext eq ""} { utfa_die "no cell $cell in Liberty" $file }
    lassign [parse_body [tokens "$head $::vlib::RB"] 0] hbody
    set lib [lindex $hbody 0]
    lassign [parse_body [tokens $ctext] 0] cbody
    set units [dict create time 1.0 cap 1.0 leak 1.0 volt 1.0]
    set tmpl [dict create]
    set vdd ""
    foreach it [lindex $lib 3] {
        lassign $it k name v
        if {$k eq "A"} {
            switch -- $name {
                time_unit          { dict set units time [unit_factor $v s 1e-9] }
                leakage_power_unit { dict set units leak [unit_factor $v W 1e-9] }
                voltage_unit       { dict set units volt [unit_factor $v V 1.0] }
                nom_voltage        { set vdd $v }
            }
        } elseif {$k eq "C" && $name eq "capacitive_load_unit"} {
            lassign $v num u
            dict set units cap [expr {$num * [unit_factor 1$u F 1e-12]}]
        } elseif {$k eq "G" && $name in {lu_table_template power_lut_template}} {
            dict set tmpl [lindex $v 0] [template_of [lindex $it 3]]
        } elseif {$k eq "G" && $name eq "operating_conditions"} {
            foreach a [lindex $it 3] { if {[lindex $a 1] eq "voltage"} { set vdd [lindex $a 2] } }
        }
    }
    return [dict create file $file units $units templates $tmpl vdd $vdd cell [lindex $cbody 0]]
}

# "1ns" -> factor of that unit relative to REF (e.g. 1e-9 for ns): returns value in REF units.
proc ::vlib::unit_factor {text base ref} {
    if {![regexp {^\s*([0-9.eE+-]*)\s*([munpfk]?)(?:[a-zA-Z]*)\s*$} $text -> num pre]} {
        error "liberty: unit '$text'"
    }
    if {$num eq ""} { set num 1 }
    set scale [dict get {"" 1.0 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} $pre]
    return [expr {$num * $scale / $ref}]
}

proc ::vlib::template_of {body} {
    set t [dict create v1 "" v2 "" i1 {} i2 {}]
    foreach it $body {
        lassign $it k name v
        switch -- $name {
            variable_1 { dict set t v1 $v }
            variable_2 { dict set t v2 $v }
            index_1    { dict set t i1 [nums $v] }
            index_2    { dict set t i2 [nums $v] }
        }
    }
    return $t
}

proc ::vlib::nums {args} {
    set out {}
    foreach a [join $args] { foreach x [split $a ", "] { if {$x ne ""} { lappend out [expr {double($x)}] } } }
    return $out
}

# Items of a group body: groups of TYPE (or all groups if TYPE is "").
proc ::vlib::groups {g type} {
    set out {}
    foreach it [lindex $g 3] {
        if {[lindex $it 0] eq "G" && ($type eq "" || [lindex $it 1] eq $type)} { lappend out $it }
    }
    return $out
}

# Simple attribute NAME of group G, or DEFAULT.
proc ::vlib::attr {g name {default ""}} {
    foreach it [lindex $g 3] {
        if {[lindex $it 0] eq "A" && [lindex $it 1] eq $name} { return [lindex $it 2] }
    }
    return $default
}

# A table group as a dict {x {slews} y {loads} v {rows}} in library units, with the axes put in
# the order (input transition, output load) whatever the template says.
proc ::vlib::table {lib tg} {
    set tname [lindex $tg 2 0]
    set t [expr {[dict exists $lib templates $tname] ? [dict get $lib templates $tname] : {v1 {} v2 {} i1 {} i2 {}}}]
    set i1 [dict get $t i1]; set i2 [dict get $t i2]; set vals {}
    foreach it [lindex $tg 3] {
        lassign $it k name v
        if {$k ne "C"} continue
        switch -- $name {
            index_1 { set i1 [nums $v] }
            index_2 { set i2 [nums $v] }
            values  { foreach row $v { lappend vals [nums $row] } }
        }
    }
    if {[string match *capacitance* [dict get $t v1]]} {
        # transpose so that rows follow the input transition
        set tr {}
        for {set c 0} {$c < [llength $i1]} {incr c} {
            set row {}
            foreach r $vals { lappend row [lindex $r $c] }
            lappend tr $row
        }
        return [dict create x $i2 y $i1 v $tr]
    }
    if {$i2 eq ""} { return [dict create x $i1 y {0.0} v [lmap x [join $vals] {list $x}]] }
    return [dict create x $i1 y $i2 v $vals]
}

# Bilinear interpolation (linear extrapolation outside the axes) of table T at (slew, load).
proc ::vlib::lookup {t slew load} {
    set nx [llength [dict get $t x]]; set ny [llength [dict get $t y]]
    lassign [bracket [dict get $t x] $slew] i fx
    lassign [bracket [dict get $t y] $load] j fy
    set i2 [expr {min($i + 1, $nx - 1)}]; set j2 [expr {min($j + 1, $ny - 1)}]
    set v [dict get $t v]
    set a [lindex $v $i $j];  set b [lindex $v $i2 $j]
    set c [lindex $v $i $j2]; set d [lindex $v $i2 $j2]
    return [expr {(1 - $fx) * (1 - $fy) * $a + $fx * (1 - $fy) * $b + (1 - $fx) * $fy * $c + $fx * $fy * $d}]
}

# Lower index and fraction of X on AXIS (the outermost interval extrapolates).
proc ::vlib::bracket {axis x} {
    set n [llength $axis]
    if {$n == 1} { return {0 0.0} }
    set i 0
    while {$i < $n - 2 && $x > [lindex $axis [expr {$i + 1}]]} { incr i }
    set lo [lindex $axis $i]; set hi [lindex $axis [expr {$i + 1}]]
    return [list $i [expr {($x - $lo) / ($hi - $lo)}]]
}

# Evaluate a Liberty boolean (when / function: ! & | ^ + and parentheses) on a dict pin -> 0/1.
proc ::vlib::eval_bool {expr values} {
    set out ""
    foreach tok [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[^A-Za-z_]+} $expr] {
        if {[regexp {^[A-Za-z_]} $tok]} { append out [dict get $values $tok] } else { append out $tok }
    }
    return [expr [string map {+ |} $out]]
}
