# Gate 10: the KLayout XOR (flow/xor.tcl) finds no kit cell equal to any cell of the list (make's
# reports); kit cells fed in as a cell (named as the first of the list), whole, mirrored,
# double-height, or copied into one row, must each be found; one grid step of damage on any one
# compared layer makes the copy unequal, on that layer alone.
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
        assert {[regexp -line "^xor: $cell is equal to a kit cell: FAILED\$" $out]} "no FAIL line:\n$out"
    }
}

# A copy of the flat cell NAME in GDS SRC written to OUT with one edge of one shape on layer LD
# ("layer/datatype") moved out by one grid step STEP (um): the first edge, shapes taken bottom to top,
# whose move changes the layer and keeps its bounding box (so the copy still agrees with its kit cell
# on every bounding box, and the XOR itself has to find the difference). Returns what was moved.
proc nudged_copy {src out name ld step} {
    set script {
import sys
import klayout.db as db
src, out, name, ld, step_um = sys.argv[1:6]
ly = db.Layout(); ly.read(src)
cell = ly.cell(name)
li = ly.layer(*[int(v) for v in ld.split("/")])
old = db.Region(cell.begin_shapes_rec(li)).merged()
step = int(round(float(step_um) / ly.dbu))
for p in sorted(old.each(), key=lambda p: (p.bbox().bottom, p.bbox().left)):
    for e in p.each_edge():
        if e.dx() and e.dy():
            continue
        for s in (step, -step):
            strip = db.Box(e.p1, e.p2 + (db.Vector(0, s) if e.dy() == 0 else db.Vector(s, 0)))
            if not (db.Region(strip) & db.Region(p)).is_empty():
                continue
            new = (old + db.Region(strip)).merged()
            if new.bbox() == old.bbox() and not (new ^ old).is_empty():
                cell.shapes(li).clear()
                cell.shapes(li).insert(new)
                ly.write(out)
                print("moved edge %s of the shape at %s out by %s um" % (db.CplxTrans(ly.dbu) * e, db.CplxTrans(ly.dbu) * p.bbox(), step_um))
                sys.exit(0)
sys.exit("no edge on %s of %s moves out without moving the layer's bounding box" % (ld, name))
}
    exec $::py - $src $out $name $ld $step << $script
}

# One grid step (5 nm) of damage on each compared layer of a kit cell copied whole (a kit cell
# with all five layers, its taps among them): the intact copy is found, and each damaged copy is
# not equal, the XOR naming that one layer, and no other, as the difference from the kit cell.
set nudged sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1
test kit_cell_copied_whole_is_found {
    set d [scratch nudge_intact]
    exec $py $kitcopy $kitgds $d/c.gds $cell [spec template row_height] $nudged:R0:0:0
    set out [must_fail {*}[xor -gds $d/c.gds -out $d]]
    assert {[string match "*\nMATCH whole $nudged R0\n*" [utfa_read $d/xor.rpt]]} "the intact copy was not found:\n$out"
    assert {[regexp -line "^xor: $cell is equal to a kit cell: FAILED\$" $out]} "no FAIL line:\n$out"
}
foreach {layer ld} {diff 65/20 tap 65/44 poly 66/20 li1 67/20 met1 68/20} {
    test one_grid_step_on_${layer}_is_not_equal {
        set d [scratch nudge_$layer]
        exec $py $kitcopy $kitgds $d/c.gds $cell [spec template row_height] $nudged:R0:0:0
        set moved [nudged_copy $d/c.gds $d/n.gds $cell $ld 0.005]
        set out [must_pass {*}[xor -gds $d/n.gds -out $d]]
        set rpt [utfa_read $d/xor.rpt]
        assert {[regexp {equal 0\n} $rpt] && ![string match "*MATCH *" $rpt]} "$moved: still equal:\n$rpt"
        assert {[string match "*\nDIFF whole $nudged R0 layers $layer\n*" $rpt]} "$moved: the XOR did not find $layer alone differing from $nudged R0:\n$rpt"
        assert {[regexp -line "^xor: $cell equals no kit cell\$" $out]} $out
    }
}

test missing_gds_is_bad_input {
    set rc [catch {exec {*}[xor -gds /nonexistent/x.gds] 2>@1} out opts]
    assert {$rc && [lindex [dict get $opts -errorcode] end] == 2} "expected exit 2: $out"
}

done_tests
