# Gate 13: the committed side-by-side report (reports/compare.md) equals the one regenerated
# from the bench runs of `make` (each figure within the Liberty regen tolerance), every row has
# real numbers, and the kit cell was extracted into build/ with its ports and parasitics.
source [file join [file dirname [info script]] lib.tcl]

set tcl [info nameofexecutable]
set cmp [file join $::utfa::root verify compare.tcl]
set report [file join $::utfa::root reports compare.md]
set rel [spec tolerances liberty_regen_rel]
# The pairs compared: each cell of the list with the kit cells of its `compare` entry.
proc cell_func_of {c} { utfa_celldata $c func cell_func }
set pairs {}
foreach c [utfa_cells] {
    dict for {k map} [dict get [cell_func_of $c] compare] { lappend pairs $c $k }
}

test committed-report-equals-regenerated {
    set d [scratch regen]
    must_pass $tcl $cmp -o [file join $d compare.md] {*}[utfa_cells]
    must_pass $tcl $cmp -diff $report [file join $d compare.md]
}

test every-row-has-real-numbers {
    set n 0
    foreach line [split [utfa_read $report] \n] {
        if {![string match "|*" $line] || [string match "|---*" $line]} continue
        set cells [lmap x [lrange [split $line |] 1 end-1] { string trim $x }]
        if {[lindex $cells 1] eq "unit"} continue
        foreach v [lrange $cells 2 end] {
            assert {[string is double -strict $v] && ![regexp -nocase {nan|inf} $v]} "not a number in: $line"
            if {![string match "energy *" [lindex $cells 0]]} { assert {$v > 0} "not positive in: $line" }
        }
        incr n
    }
    foreach {c k} $pairs {
        assert {[string first "## $c vs $k" [utfa_read $report]] >= 0} "no section $c vs $k"
        # the section's own table, then its ratio table
        set sec [lindex [regexp -inline "## $c vs $k\n(.*?)(\n## |$)" [utfa_read $report]] 1]
        foreach need [list area "delay " "energy " "leakage avg" "worst delay ->" "total energy" "ratio $c / $k"] {
            assert {[regexp -line "^\\| $need" $sec]} "$c vs $k: no '$need' row"
        }
    }
    assert {$n >= 10} "only $n rows"
}

# Damaged copies of the committed report against itself: a figure 1.1 % off either way fails,
# 0.9 % off passes (the tolerance's own side); a non-number fails.
proc damaged {name row col f} {
    set lines [split [utfa_read $::report] \n]
    set i [lsearch -glob $lines "| $row |*"]
    assert {$i >= 0} "no row $row"
    set cells [split [lindex $lines $i] |]
    set v [string trim [lindex $cells $col]]
    # F: a factor, or =TEXT for a literal
    set new [if {[string match =* $f]} { string range $f 1 end } else { format %.6g [expr {$v * $f}] }]
    lset cells $col " $new "
    lset lines $i [join $cells |]
    set d [scratch $name]
    utfa_write [file join $d compare.md] [join $lines \n]
}
# (the first row of each kind; ROW is a glob pattern)
foreach row {"delay *" "leakage avg" "energy *"} {
    test "limits $row" {
        foreach f [list [expr {1 + $rel + 0.001}] [expr {1 - $rel - 0.001}]] {
            must_fail $tcl $cmp -diff [damaged out-$f $row 3 $f] $report
        }
        foreach f [list [expr {1 + $rel - 0.001}] [expr {1 - $rel + 0.001}]] {
            must_pass $tcl $cmp -diff [damaged in-$f $row 3 $f] $report
        }
    }
}
test non-number-fails {
    must_fail $tcl $cmp -diff [damaged nan "leakage avg" 4 =nan] $report
    must_fail $tcl $cmp -diff [damaged dash "leakage avg" 4 =-] $report
}

test kit-cells-extracted-into-build {
    foreach {c k} $pairs {
        set f [file join $::utfa::build compare $k $k.pex.spice]
        assert {[file exists $f]} "no $f: run make"
        set t [string map [list "\n+" " "] [utfa_read $f]]
        assert {[regexp -line "^\\.subckt $k (.*)$" $t -> ports]} "no .subckt $k in $f"
        # the kit cell's pins as the Utfa cell names them: every input, one output at least
        set f [cell_func_of $c]
        set map [dict get $f compare $k]
        set ports [lmap p $ports { expr {[dict exists $map $p] ? [dict get $map $p] : $p} }]
        foreach p [concat [dict get $f inputs] VGND VNB VPB VPWR] {
            assert {$p in $ports} "port $p missing from the extracted $k"
        }
        assert {[llength [lmap o [dict get $f outputs] { if {$o in $ports} {set o} else continue }]]} "$k has no output of $c"
        assert {[regexp -all -line {^X\S+ .*sky130_fd_pr__} $t] > 0} "no devices in $f"
        assert {[regexp -all -line {^C\S+ \S+ \S+ [0-9.]+f?$} $t] > 0} "no parasitic caps in $f"
    }
    # nothing written beside the kit's own views
    set kd [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
    assert {![llength [glob -nocomplain -directory [file join $kd mag] *.ext]]} "an .ext was written under PDK_ROOT"
    assert {![llength [glob -nocomplain -directory [file join $kd gds] *.ext]]} "an .ext was written under PDK_ROOT"
}

done_tests
