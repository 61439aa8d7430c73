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

# The Verilog of C with the rise delay of its first path changed by DELTA ns.
proc shifted_v {c name delta} {
    set t [utfa_read [vfile $c]]
    regexp {\(\S+ => \S+\) = \(([0-9.]+), } $t -> r
    set t [regsub {(\(\S+ => \S+\) = \()[0-9.]+, } $t "\\1[format %.3f [expr {$r + $delta}]], "]
    return [utfa_write [file join [scratch $name] $c.v] $t]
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

    # the datasheet-point entry of the cell's cell_rise tables halved: its committed .v no longer matches
    test planted_liberty_delay_halved/$c {
        set f [utfa_write [file join [scratch halved/$c] [file tail $::tt]] [halved_lib [utfa_read $::tt] $c]]
        must_fail tclsh $::spec_tcl $c -lib $f -check
        must_fail tclsh $::sim_tcl $c -lib $f -dir [scratch halved_sim/$c]
    }

    # 1 ps is the limit: a path 1 ps off still simulates within it, 2 ps does not;
    # the text check catches both.
    test planted_verilog_delay/$c {
        set v1 [shifted_v $c v1ps/$c 0.001]
        must_fail tclsh $::spec_tcl $c -v $v1 -check
        must_pass tclsh $::sim_tcl $c -v $v1 -dir [scratch sim1ps/$c]
        set v2 [shifted_v $c v2ps/$c 0.002]
        must_fail tclsh $::sim_tcl $c -v $v2 -dir [scratch sim2ps/$c]
        set vm [shifted_v $c vm2ps/$c -0.002]
        must_fail tclsh $::sim_tcl $c -v $vm -dir [scratch simm2ps/$c]
    }

    test planted_verilog_function/$c {
        set f [utfa_write [file join [scratch func/$c] $c.v] [inverted_model [utfa_read [vfile $c]] $c]]
        set out [must_fail tclsh $::sim_tcl $c -v $f -dir [scratch func_sim/$c]]
        assert {[regexp {specsim: state [^\n]*: \S+ is [01], want [01]} $out]} $out
    }
}

test bad_input_exit_2 {
    set c [lindex $::cells 0]
    set f [utfa_write [file join [scratch nomarker] $c.v] "module $c; endmodule\n"]
    set rc [catch {exec tclsh $::spec_tcl $c -v $f -check} out opts]
    assert {$rc && [lindex [dict get $opts -errorcode] 2] == 2} "no markers: $out"
}

done_tests
