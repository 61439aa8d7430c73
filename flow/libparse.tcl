# Liberty reading shared by flow/libcompare.tcl and flow/specify.tcl: a flat statement list.
# Source after common.tcl.

# Liberty text -> list of statements {path name args label}; path lists the enclosing group names.
# A group's own opening is a statement "name{" whose args (e.g. the pin name) are compared;
# label is the path with group args, for messages. Strings are kept
# quoted so "0.1, 0.2" splits into numbers later but "A&B" stays one string.
proc lib_statements {text file} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {\\\n} $text { } text
    set toks [regexp -all -inline {"[^"]*"|[A-Za-z0-9_.+\-!&|^']+|[(){}:;,]} $text]
    set out {}; set path {}; set label {}; set n [llength $toks]; set i 0
    while {$i < $n} {
        set t [lindex $toks $i]
        if {$t eq "\}"} {
            if {![llength $path]} { utfa_die "unbalanced \} (token $i)" $file }
            set path [lrange $path 0 end-1]; set label [lrange $label 0 end-1]; incr i; continue
        }
        set name $t; incr i
        set sep [lindex $toks $i]; incr i
        if {$sep eq ":"} {
            set args {}
            while {$i < $n && [lindex $toks $i] ni {; \}}} { lappend args [lindex $toks $i]; incr i }
            if {[lindex $toks $i] eq ";"} { incr i }
            lappend out [list $path $name $args $label]
        } elseif {$sep eq "("} {
            set args {}
            while {$i < $n && [lindex $toks $i] ne ")"} {
                if {[lindex $toks $i] ne ","} { lappend args [lindex $toks $i] }
                incr i
            }
            incr i
            set next [lindex $toks $i]
            if {$next eq "\{"} {
                lappend out [list $path "$name\{" $args $label]
                lappend path $name
                lappend label "$name\([join $args ,]\)"
                incr i
            } else {
                if {$next eq ";"} { incr i }
                lappend out [list $path $name $args $label]
            }
        } else {
            utfa_die "cannot parse near '$name $sep' (token $i)" $file
        }
    }
    if {[llength $path]} { utfa_die "unclosed group [lindex $path end]" $file }
    return $out
}

# Values of one statement: strings split at commas/blanks; each item a number or a word.
proc stmt_values {args} {
    set v {}
    foreach a $args {
        set a [string trim $a \"]
        foreach x [split [string map {, " "} $a]] { if {$x ne ""} { lappend v $x } }
    }
    return $v
}

# Tables of a Liberty: dict CELL -> PIN -> list of groups, each a dict of the group's simple
# attributes (related_pin, when, timing_sense ...) and its tables KIND -> {index_1 index_2 values}.
# GROUP is the group kind to collect (timing or internal_power).
proc lib_groups {stmts group} {
    set out [dict create]; set cell ""; set pin ""; set cur ""
    foreach s $stmts {
        lassign $s path name args
        set inside [expr {[lsearch -exact $path $group] >= 0}]
        if {$cur ne "" && !$inside} { set out [add_group $out $ocell $opin $cur]; set cur "" }
        set vals [stmt_values {*}$args]
        if {$name eq "cell\{"} { set cell [lindex $vals 0] }
        if {$name eq "pin\{"} { set pin [lindex $vals 0] }
        if {$name eq "$group\{" && [lindex $path end] eq "pin"} {
            set cur [dict create]; set ocell $cell; set opin $pin
        } elseif {$inside && [lindex $path end] eq $group} {
            dict set cur $name [join $vals]
        } elseif {$inside && $name in {index_1 index_2 values}} {
            dict set cur tables [lindex $path end] $name $vals
        }
    }
    if {$cur ne ""} { set out [add_group $out $ocell $opin $cur] }
    return $out
}

proc add_group {out cell pin g} {
    set l [expr {[dict exists $out $cell $pin] ? [dict get $out $cell $pin] : {}}]
    dict set out $cell $pin [linsert $l end $g]
    return $out
}

# Bilinear interpolation of a table (index_1 rows x index_2 columns) at X1, X2, clamped to the
# table's range (the datasheet point lies on the grid, where this is the entry itself).
proc table_at {tab x1 x2} {
    set i1 [dict get $tab index_1]; set i2 [dict get $tab index_2]; set v [dict get $tab values]
    set n2 [llength $i2]
    lassign [bracket $i1 $x1] a fa
    lassign [bracket $i2 $x2] b fb
    set at {{r c} {upvar v v n2 n2; lindex $v [expr {$r * $n2 + $c}]}}
    set v00 [apply $at $a $b]; set v01 [apply $at $a [expr {$b + 1}]]
    set v10 [apply $at [expr {$a + 1}] $b]; set v11 [apply $at [expr {$a + 1}] [expr {$b + 1}]]
    expr {(1 - $fa) * ((1 - $fb) * $v00 + $fb * $v01) + $fa * ((1 - $fb) * $v10 + $fb * $v11)}
}

# Index K of the interval of sorted XS holding X, and the fraction within it.
proc bracket {xs x} {
    set n [llength $xs]
    if {$n < 2} { error "table index needs two points" }
    for {set k 0} {$k < $n - 2 && $x > [lindex $xs [expr {$k + 1}]]} {incr k} {}
    set lo [lindex $xs $k]; set hi [lindex $xs [expr {$k + 1}]]
    set f [expr {($x - $lo) / double($hi - $lo)}]
    return [list $k [expr {max(0.0, min(1.0, $f))}]]
}
