# Gate 9: Verilog specify delays come from the committed tt Liberty (datasheet point, worst over
# `when` groups), and Icarus runs each model on every input state and single-input transition,
# with outputs changing at t + delay within 1 ps. Planted faults on damaged copies.
source [file join [file dirname [info script]] lib.tcl]

set spec_tcl [file join $::utfa::root flow specify.tcl]
set sim_tcl  [file join $::utfa::root flow specsim.tcl]
set tt [file join $::utfa::root lib utfa__[spec corners tt liberty].lib]

# Cells with a generated specify block
set cells {}
foreach v [lsort [glob -nocomplain [file join $::utfa::root cells * *.v]]] {
    set c [file rootname [file tail $v]]
    if {[string first "// BEGIN specify" [utfa_read $v]] >= 0} { lappend cells $c }
}

proc vfile {c} { file join $::utfa::root cells $c $c.v }

# The Verilog of C with the rise delay of its first path changed by DELTA ns.
proc shifted_v {c name delta} {
    set t [utfa_read [vfile $c]]
    regexp {\(\S+ => \S+\) = \(([0-9.]+), } $t -> r
    set t [regsub {(\(\S+ => \S+\) = \()[0-9.]+, } $t "\\1[format %.3f [expr {$r + $delta}]], "]
    return [utfa_write [file join [scratch $name] $c.v] $t]
}

test cells_found {
    assert {"utfa_ha_1" in $::cells} "no generated specify block in cells/utfa_ha_1/utfa_ha_1.v"
}

test committed_verilog_equals_generated {
    foreach c $::cells { must_pass tclsh $::spec_tcl $c -check }
}

test icarus_values_and_delays {
    foreach c $::cells {
        set out [must_pass tclsh $::sim_tcl $c -dir [scratch icarus_$c]]
        assert {[regexp {(\d+) output changes timed, 0 problems} $out -> n] && $n > 0} $out
    }
}

test planted_liberty_delay_halved {
    # the datasheet-point entry of the first cell_rise table halved: the committed .v no longer matches
    set t [utfa_read $::tt]
    set s [spec datasheet_point input_slew]; set l [spec datasheet_point load]
    set ri [lsearch -exact -real [spec liberty slew_index] $s]; set ci [lsearch -exact -real [spec liberty load_index] $l]
    set a [string first "cell_rise (" $t]
    set v0 [string first "values (" $t $a]
    set body [string range $t $v0 [string first ");" $t $v0]]
    set nums [regexp -all -indices -inline {[-0-9.][0-9.eE+-]*} [string range $body 8 end]]
    lassign [lindex $nums [expr {$ri * [llength [spec liberty load_index]] + $ci}]] x y
    set x [expr {$v0 + 8 + $x}]; set y [expr {$v0 + 8 + $y}]
    set old [string range $t $x $y]
    set t [string replace $t $x $y [format %.6g [expr {$old / 2.0}]]]
    set f [utfa_write [file join [scratch halved] [file tail $::tt]] $t]
    must_fail tclsh $::spec_tcl utfa_ha_1 -lib $f -check
    must_fail tclsh $::sim_tcl utfa_ha_1 -lib $f -dir [scratch halved_sim]
}

test planted_verilog_delay {
    # 1 ps is the limit: a path 1 ps off still simulates within it, 2 ps does not;
    # the text check catches both.
    foreach c $::cells {
        set v1 [shifted_v $c v1ps 0.001]
        must_fail tclsh $::spec_tcl $c -v $v1 -check
        must_pass tclsh $::sim_tcl $c -v $v1 -dir [scratch sim1ps]
        set v2 [shifted_v $c v2ps 0.002]
        must_fail tclsh $::sim_tcl $c -v $v2 -dir [scratch sim2ps]
        set vm [shifted_v $c vm2ps -0.002]
        must_fail tclsh $::sim_tcl $c -v $vm -dir [scratch simm2ps]
    }
}

test planted_verilog_function {
    set t [utfa_read [vfile utfa_ha_1]]
    assert {[string first "and (COUT, A, B);" $t] >= 0} "model has no and (COUT, A, B)"
    set f [utfa_write [file join [scratch func] utfa_ha_1.v] [string map {"and (COUT, A, B);" "or (COUT, A, B);"} $t]]
    set out [must_fail tclsh $::sim_tcl utfa_ha_1 -v $f -dir [scratch func_sim]]
    assert {[string first "COUT is" $out] >= 0} $out
}

test bad_input_exit_2 {
    set f [utfa_write [file join [scratch nomarker] utfa_ha_1.v] "module utfa_ha_1; endmodule\n"]
    set rc [catch {exec tclsh $::spec_tcl utfa_ha_1 -v $f -check} out opts]
    assert {$rc && [lindex [dict get $opts -errorcode] 2] == 2} "no markers: $out"
}

done_tests
