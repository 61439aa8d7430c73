# Gate 9: Verilog specify delays come from the committed tt Liberty (datasheet point, worst over
# `when` groups), and Icarus runs each model on every input state and single-input transition,
# with outputs changing at t + delay within 1 ps. Planted faults on damaged copies.
source [file join [file dirname [info script]] lib.tcl]

set spec_tcl [file join $::utfa::root flow specify.tcl]
set sim_tcl  [file join $::utfa::root flow specsim.tcl]
set tt [file join $::utfa::root lib utfa__[spec corners tt liberty].lib]

set cells [utfa_cells]

proc vfile {c} { file join $::utfa::root cells $c $c.v }

# Text of Liberty T with the datasheet-point entry of every cell_rise table of CELL halved (the
# specify block takes the worst over an arc's states, so halving one state's table may not show).
proc halved_lib {t cell} {
    set s [spec datasheet_point input_slew]; set l [spec datasheet_point load]
    set ri [lsearch -exact -real [spec liberty slew_index] $s]; set ci [lsearch -exact -real [spec liberty load_index] $l]
    set c [string first "cell (\"$cell\")" $t]
    assert {$c >= 0} "no cell $cell in the Liberty"
    set end [string first "\n    cell (" $t [expr {$c + 1}]]
    if {$end < 0} { set end [string length $t] }
    set n 0
    for {set a [string first "cell_rise (" $t $c]} {$a >= 0 && $a < $end} {set a [string first "cell_rise (" $t [expr {$a + 1}]]} {
        set v0 [string first "values (" $t $a]
        set body [string range $t $v0 [string first ");" $t $v0]]
        set nums [regexp -all -indices -inline {[-0-9.][0-9.eE+-]*} [string range $body 8 end]]
        lassign [lindex $nums [expr {$ri * [llength [spec liberty load_index]] + $ci}]] x y
        set x [expr {$v0 + 8 + $x}]; set y [expr {$v0 + 8 + $y}]
        set t [string replace $t $x $y [format %.6g [expr {[string range $t $x $y] / 2.0}]]]
        incr n
    }
    assert {$n > 0} "no cell_rise table of $cell"
    return $t
}

# The model of CELL with its first gate primitive or assign inverted (and -> nand, xor -> xnor,
# assign X = e -> assign X = ~(e)): the function of one output changes, whatever the cell.
proc inverted_model {t cell} {
    set inv {and nand nand and or nor nor or xor xnor xnor xor buf not not buf}
    if {[regexp -line -indices {^\s*(and|nand|or|nor|xor|xnor|buf|not)\s*\(} $t -> p]} {
        return [string replace $t {*}$p [dict get $inv [string range $t {*}$p]]]
    }
    if {[regexp -line -indices {^\s*assign\s+[^=]+=\s*([^;]+);} $t -> e]} {
        return [string replace $t {*}$e "~([string range $t {*}$e])"]
    }
    error "the model of $cell has no gate primitive or assign to invert"
}

# The Verilog of C with the rise delay of its first path changed by DELTA ns:
# {file in out rise fall}, the path and its delays as committed.
proc shifted_v {c name delta} {
    set t [utfa_read [vfile $c]]
    regexp {\((\S+) => (\S+)\) = \(([0-9.]+), ([0-9.]+)\)} $t -> in out r f
    set t [regsub {(\(\S+ => \S+\) = \()[0-9.]+, } $t "\\1[format %.3f [expr {$r + $delta}]], "]
    list [utfa_write [file join [scratch $name] $c.v] $t] $in $out $r $f
}

# The committed specify paths of C: {in out rise fall} each.
proc paths_of {c} {
    lmap {- in out r f} [regexp -all -inline {\((\S+) => (\S+)\) = \(([0-9.]+), ([0-9.]+)\);} [utfa_read [vfile $c]]] { list $in $out $r $f }
}

# specify -check's reasons in TEXT: {in out vr vf lr lf} per FAIL line (Verilog's and Liberty's
# delays); any other FAIL line is an error.
proc check_fails {text} {
    set got {}
    foreach l [split $text \n] {
        if {![string match "specify: FAIL *" $l]} continue
        assert {[regexp {^specify: FAIL \S+: \((\S+) => (\S+)\) = \(([0-9.]+), ([0-9.]+)\) in the Verilog, the Liberty gives \(([0-9.]+), ([0-9.]+)\)$} $l -> in out vr vf lr lf]} "unexpected line: $l"
        lappend got [list $in $out $vr $vf $lr $lf]
    }
    assert {[llength $got]} "no FAIL line: $text"
    assert {[string match "*specify: * differs from the delays in *" $text]} "no verdict: $text"
    return $got
}

# specsim's timing problems in TEXT (it prints the first 20): {in out edge got liberty} per line;
# other problem lines are an error.
proc sim_fails {text} {
    set got {}
    foreach l [split $text \n] {
        if {![string match "specsim: *" $l] || [regexp {^specsim: \S+: \d+ states, \d+ output changes timed, \d+ problems$} $l]} continue
        assert {[regexp {^specsim: (\S+) -> (\S+) (rise|fall) at \+([0-9.]+) ns, Liberty says ([0-9.]+) ns$} $l -> in o e g w]} "unexpected line: $l"
        lappend got [list $in $o $e $g $w]
    }
    assert {[regexp {(\d+) output changes timed, (\d+) problems} $text -> - np] && [llength $got] == min($np, 20) && $np > 0} "problem count: $text"
    return $got
}

# A Liberty of one made-up cell: output Y of input A in two `when` groups (B and !B), each with
# constant cell_rise / cell_fall tables: DELAYS is {rise fall} of the first group, then the second.
proc when_lib {delays} {
    set i1 [join [spec liberty slew_index] ", "]; set i2 [join [spec liberty load_index] ", "]
    set row "\"[join [lrepeat [llength [spec liberty load_index]] @] ", "]\""
    set t "library (made_up_lib) \{\n  cell (made_up) \{\n    pin (Y) \{\n      direction : output;\n"
    foreach when {B !B} d $delays {
        append t "      timing () \{\n        related_pin : \"A\";\n        when : \"$when\";\n"
        foreach k {cell_rise cell_fall} v $d {
            set vals [join [lrepeat [llength [spec liberty slew_index]] [string map [list @ $v] $row]] ", "]
            append t "        $k (t) \{\n          index_1 (\"$i1\");\n          index_2 (\"$i2\");\n          values ($vals);\n        \}\n"
        }
        append t "      \}\n"
    }
    append t "    \}\n  \}\n\}\n"
}

foreach c $cells {
    test specify_block/$c {
        assert {[string first "// BEGIN specify" [utfa_read [vfile $c]]] >= 0} "no generated specify block in [vfile $c]"
    }

    test committed_verilog_equals_generated/$c { must_pass tclsh $::spec_tcl $c -check }

    test icarus_values_and_delays/$c {
        set out [must_pass tclsh $::sim_tcl $c -dir [scratch icarus/$c]]
        assert {[regexp {(\d+) output changes timed, 0 problems} $out -> n] && $n > 0} $out
    }

    # the datasheet-point entry of the cell's cell_rise tables halved: its committed .v no longer
    # matches, each path's rise named with the Liberty's half (its fall as it was), and Icarus
    # times every rising output at twice what the Liberty says (1 ps of rounding each)
    test planted_liberty_delay_halved/$c {
        set f [utfa_write [file join [scratch halved/$c] [file tail $::tt]] [halved_lib [utfa_read $::tt] $c]]
        set got [check_fails [must_fail tclsh $::spec_tcl $c -lib $f -check]]
        assert {[llength $got] == [llength [paths_of $c]]} "[llength $got] paths named, the Verilog has [llength [paths_of $c]]: $got"
        foreach p [paths_of $c] g $got {
            lassign $p in out r fl
            lassign $g gin gout vr vf lr lf
            assert {$gin eq $in && $gout eq $out && $vr == $r && $vf == $fl && $lf == $fl && abs($lr - $r / 2.0) <= 0.001} "path $p: named as $g"
        }
        set sim [sim_fails [must_fail tclsh $::sim_tcl $c -lib $f -dir [scratch halved_sim/$c]]]
        foreach x $sim {
            lassign $x in out e g w
            assert {$e eq "rise" && abs($g - 2 * $w) <= 0.0015} "specsim on the halved Liberty: $x"
        }
    }

    # 1 ps is the limit: a path 1 ps off still simulates within it, 2 ps does not (either way,
    # every rising output of that path named); the text check names the path at 1 ps already.
    test planted_verilog_delay/$c {
        lassign [shifted_v $c v1ps/$c 0.001] v1 in out r fl
        set got [check_fails [must_fail tclsh $::spec_tcl $c -v $v1 -check]]
        assert {$got eq [list [list $in $out [format %.3f [expr {$r + 0.001}]] $fl $r $fl]]} "1 ps on ($in => $out): $got"
        must_pass tclsh $::sim_tcl $c -v $v1 -dir [scratch sim1ps/$c]
        foreach d {0.002 -0.002} {
            lassign [shifted_v $c v${d}ps/$c $d] v in out r fl
            set sim [sim_fails [must_fail tclsh $::sim_tcl $c -v $v -dir [scratch sim${d}ps/$c]]]
            foreach x $sim {
                assert {$x eq [list $in $out rise [format %.3f [expr {$r + $d}]] $r]} "$d ns on ($in => $out): $x"
            }
        }
    }

    test planted_verilog_function/$c {
        set f [utfa_write [file join [scratch func/$c] $c.v] [inverted_model [utfa_read [vfile $c]] $c]]
        set out [must_fail tclsh $::sim_tcl $c -v $f -dir [scratch func_sim/$c]]
        assert {[regexp {specsim: state [^\n]*: \S+ is [01], want [01]} $out]} $out
    }
}

# The worst over an arc's `when` groups, rise and fall each, whichever group holds it: a made-up
# Liberty whose larger rise is in the first group and larger fall in the second, then the groups
# in the other order.
source $spec_tcl
test worst_over_when_groups {
    set d [scratch when]
    foreach order {{{0.300 0.100} {0.200 0.400}} {{0.200 0.400} {0.300 0.100}}} {
        set f [utfa_write [file join $d [join [join $order] _].lib] [when_lib $order]]
        set got [specify_lines $f made_up ""]
        assert {$got eq [list "(A => Y) = (0.300, 0.400);"]} "groups $order: $got"
    }
}

test bad_input_exit_2 {
    set c [lindex $::cells 0]
    set f [utfa_write [file join [scratch nomarker] $c.v] "module $c; endmodule\n"]
    set rc [catch {exec tclsh $::spec_tcl $c -v $f -check} out opts]
    assert {$rc && [lindex [dict get $opts -errorcode] 2] == 2 && $out eq "utfa: $f: no `// BEGIN specify` line"} "no markers: $out"
    # a Liberty without the cell: both the specify writer and the simulation say so, naming the file
    set t [utfa_read $::tt]
    set a [string first "    cell (\"$c\")" $t]
    set b [string first "\n    cell (" $t [expr {$a + 1}]]
    assert {$a > 0 && $b > $a} "no cell $c followed by another in $::tt"
    set f [utfa_write [file join [scratch nocell] [file tail $::tt]] [string replace $t $a $b]]
    foreach cmd [list [list $::spec_tcl $c -lib $f -check] [list $::sim_tcl $c -lib $f -dir [scratch nocell_sim]]] {
        set rc [catch {exec tclsh {*}$cmd} out opts]
        assert {$rc && [lindex [dict get $opts -errorcode] 2] == 2 && $out eq "utfa: $f: no timing groups for cell $c"} "[file tail [lindex $cmd 0]] without the cell: $out"
    }
}

done_tests
