# The drawing primitive utfa::chain (tech/utfa_draw.tcl): devices sharing diffusion from an ordered
# list. Magic's box/paint are replaced here by procs that record the painted rectangles, so the test
# reads the geometry the primitive would paint and holds it to the sky130A rules it is built on (the
# numbers below are the kit's rules, written here apart from the primitive's own table).
source [file join [file dirname [info script]] lib.tcl]

set ::painted {}
proc box {x0 y0 x1 y1} { set ::box [list $x0 $y0 $x1 $y1] }
proc paint {layer} { lappend ::painted [list $layer {*}$::box] }
source [file join $::utfa::root tech utfa_draw.tcl]

# sky130A: licon 0.17, licon to gate 0.055, poly 0.15 wide and 0.21 apart, diffusion past a licon
# 0.04, source/drain length past a gate 0.25 (poly.7), poly to unrelated diffusion 0.075 (poly.4).
array set K {licon 0.17 licon_gate 0.055 poly 0.15 poly_space 0.21 diff_licon 0.04 sd 0.25 poly_diff 0.075}
set eps 1e-6

proc chain_of {seq {band {0.2 0.62}}} {
    set ::painted {}
    set ch [utfa::chain n 0.4 $band $seq]
    return $ch
}
proc rects {layer} { lmap r $::painted { expr {[lindex $r 0] eq $layer ? [lrange $r 1 end] : [continue]} } }

test chain_contacted_nodes_sit_at_the_contacted_pitch {
    set ch [chain_of {A g1 B g2 C}]
    set step [expr {$::K(licon) + 2 * $::K(licon_gate) + $::K(poly)}]
    lassign [utfa::chain_xs $ch gates] g1 g2
    assert {abs($g2 - $g1 - $step) < $::eps} "gate pitch [expr {$g2 - $g1}], want $step"
    lassign [utfa::chain_xs $ch nodes] n0 n1 n2
    assert {abs($n1 - $n0 - $step) < $::eps && abs($n2 - $n1 - $step) < $::eps} "nodes $n0 $n1 $n2"
    # every contact column clears both neighbouring gates by the licon-to-gate rule
    foreach n [list $n0 $n1 $n2] {
        foreach g [list $g1 $g2] {
            set d [expr {abs($n - $g) - $::K(licon) / 2 - $::K(poly) / 2}]
            assert {$d > $::K(licon_gate) - $::eps} "node $n to gate $g: $d"
        }
    }
}

test chain_open_node_closes_the_gates_to_poly_spacing {
    set ch [chain_of {A g1 - g2 C}]
    lassign [utfa::chain_xs $ch gates] g1 g2
    set want [expr {$::K(poly) + $::K(poly_space)}]
    assert {abs($g2 - $g1 - $want) < $::eps} "gate pitch over the open node [expr {$g2 - $g1}], want $want"
    lassign [utfa::chain_xs $ch nodes] n0 n1
    assert {abs($n1 - ($g1 + $g2) / 2) < $::eps} "open node at $n1, not between its gates"
}

test chain_ends_enclose_their_contacts {
    set ch [chain_of {A g1 B}]
    lassign [lindex [rects ndiff] 0] x0 y0 x1 y1
    lassign [utfa::chain_xs $ch nodes] n0 n1
    set e [expr {$::K(licon) / 2 + $::K(diff_licon)}]
    assert {abs($n0 - $e - $x0) < $::eps && abs($n1 + $e - $x1) < $::eps} "diffusion $x0..$x1 for contacts at $n0, $n1"
    lassign [utfa::chain_xs $ch gates] g1
    assert {$g1 - $::K(poly) / 2 - $x0 >= $::K(sd) - $::eps} "source/drain length at the end [expr {$g1 - $::K(poly) / 2 - $x0}]"
}

# A device wider than the band (the output stage beside a stack): its extra diffusion reaches the
# source/drain length past its gate, and the next gate keeps the poly-to-diffusion rule from it.
test chain_wide_device_keeps_sd_length_and_poly_to_diffusion {
    foreach seq {{A {g1 0.2 0.9} B g2 C} {A g1 B {g2 0.2 0.9} C}} {
        set ch [chain_of $seq]
        lassign [utfa::chain_xs $ch gates] g1 g2
        set wide [lmap r [rects ndiff] { expr {[lindex $r 3] > 0.62 + $::eps ? $r : [continue]} }]
        assert {[llength $wide] == 1} "$seq: wide rectangles $wide"
        lassign [lindex $wide 0] x0 y0 x1 y1
        set wg [expr {[lindex $seq 1 0] eq "g1" && [llength [lindex $seq 1]] > 1 ? $g1 : $g2}]
        set other [expr {$wg == $g1 ? $g2 : $g1}]
        set sd [expr {min($wg - $::K(poly) / 2 - $x0, $x1 - $wg - $::K(poly) / 2)}]
        assert {$sd >= $::K(sd) - $::eps} "$seq: source/drain length $sd"
        set gap [expr {$other > $wg ? $other - $::K(poly) / 2 - $x1 : $x0 - $other - $::K(poly) / 2}]
        assert {$gap >= $::K(poly_diff) - $::eps} "$seq: next gate $gap from the wide diffusion"
    }
}

test chain_refuses_a_width_step_across_an_open_node {
    assert {[catch {chain_of {A {g1 0.2 0.9} - g2 C}} err]} "no error"
    assert {[string match "*different widths across open node*" $err]} $err
}

test chain_refuses_a_list_that_does_not_alternate {
    assert {[catch {chain_of {A g1 B g2}} err]} "no error"
    assert {[string match "*must alternate*" $err]} $err
}

test fold_alternates_the_output_and_the_rail {
    assert {[utfa::fold Y A VGND 4] eq {Y A VGND A Y A VGND A Y}} [utfa::fold Y A VGND 4]
    assert {[utfa::fold Y A VGND 1] eq {Y A VGND}} [utfa::fold Y A VGND 1]
}

done_tests
