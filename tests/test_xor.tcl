# Gate 10: the KLayout XOR (flow/xor.tcl) finds no kit cell equal to any cell of the list (make's
# reports); kit cells fed in as a cell (named as the first of the list), whole, mirrored,
# double-height, or copied into one row, must each be found.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::utfa::root flow physical.tcl]

set cells [utfa_cells]
set cell [lindex $cells 0]
set kitgds [phys_kitgds]
set py [phys_python]
set kitcopy [file join $::utfa::root tests kitcopy.py]
proc xor {args} { list tclsh [file join $::utfa::root flow xor.tcl] $::cell {*}$args }

foreach c $cells {
    test cell_equals_no_kit_cell/$c {
        set t [utfa_read [built $c xor.rpt]]
        assert {[string match "* of $c (*" [lindex [split $t \n] 0]]} "xor.rpt is not of $c: $t"
        assert {[regexp {against (\d+) kit cells} $t -> n] && $n > 400} "too few kit cells compared: $t"
        assert {[regexp {equal 0\n} $t] && [file exists [built $c xor.ok]]} "not passed: $t"
    }
}

# name -> {placements (KITCELL:ORIENT:X:ROW) expected-MATCH-pattern}
set copies {
    ha_1_renamed        {{sky130_fd_sc_hd__ha_1:R0:0:0}     {whole sky130_fd_sc_hd__ha_1 R0}}
    xor3_1_mirrored_y   {{sky130_fd_sc_hd__xor3_1:MY:0:0}   {whole sky130_fd_sc_hd__xor3_1 MY}}
    fa_1_mirrored_x     {{sky130_fd_sc_hd__fa_1:MX:0:0}     {whole sky130_fd_sc_hd__fa_1 MX}}
    maj3_1_rotated      {{sky130_fd_sc_hd__maj3_1:R180:0:0} {whole sky130_fd_sc_hd__maj3_1 R180}}
    kit_double_height   {{sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4:R0:0:0}
                         {whole sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 R0}}
    ha_1_in_top_row     {{sky130_fd_sc_hd__inv_2:R0:0:0 sky130_fd_sc_hd__ha_1:R0:0:1}
                         {row sky130_fd_sc_hd__ha_1 R0 row 1 x 0.000}}
    inv_1_inside_a_row  {{sky130_fd_sc_hd__inv_1:MY:0.92:0 sky130_fd_sc_hd__fa_1:R0:0:1}
                         {row sky130_fd_sc_hd__inv_1 MY row 0 x 0.920}}
}
foreach {name spec} $copies {
    test ${name}_is_found {
        lassign $spec placements expect
        set d [scratch $name]
        exec $py $kitcopy $kitgds $d/c.gds $cell [spec template row_height] {*}$placements
        set out [must_fail {*}[xor -gds $d/c.gds -out $d]]
        assert {[string match "*MATCH $expect*" [utfa_read $d/xor.rpt]]} "expected MATCH $expect:\n$out"
    }
}

# The other side of the limit: one li1 shape of kit ha_1 grown by one 5 nm grid step is no longer
# equal, and the gate says so (equality is exact, not a similarity score).
test one_grid_step_off_is_not_equal {
    set d [scratch near]
    exec $py $kitcopy $kitgds $d/c.gds $cell [spec template row_height] \
        sky130_fd_sc_hd__ha_1:R0:0:0 grow:67/20:0.005
    must_pass {*}[xor -gds $d/c.gds -out $d]
    assert {[regexp {candidate pairs XORed (\d+)} [utfa_read $d/xor.rpt] -> n] && $n > 0} \
        "the near copy was not even XORed: [utfa_read $d/xor.rpt]"
}

test missing_gds_is_bad_input {
    set rc [catch {exec {*}[xor -gds /nonexistent/x.gds] 2>@1} out opts]
    assert {$rc && [lindex [dict get $opts -errorcode] end] == 2} "expected exit 2: $out"
}

done_tests
