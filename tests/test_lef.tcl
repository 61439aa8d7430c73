# Site LEF, LEF write/check (flow/lef.tcl) and gate 6 pin access (flow/pinaccess.tcl) of every cell
# of the list, with damaged LEF copies: a pin moved off its shape, each pin reached by one /
# exactly two met1 tracks.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::utfa::root flow site.tcl]
source [file join $::utfa::root flow pinaccess.tcl]

set tcl [info nameofexecutable]
set lefgate [file join $::utfa::root flow lef.tcl]
set pagate [file join $::utfa::root flow pinaccess.tcl]
set cells [utfa_cells]

test site-lef-is-the-spec {
    set f [file join $::utfa::root tech [spec template site_name].lef]
    assert {[utfa_read $f] eq [site_lef]} "$f differs from flow/site.tcl's output: run make"
    assert {[regexp {SITE (\S+)\s+SYMMETRY (\S+) ;\s+CLASS (\S+) ;\s+SIZE (\S+) BY (\S+) ;} [utfa_read $f] -> n s c w h]}
    assert {$n eq [spec template site_name] && $s eq [spec template site_symmetry] && $c eq [spec template site_class]}
    assert {$w == [spec template site_width] && $h == [spec template cell_height]}
}

# The text of LEF FILE with every PORT of PIN replaced by one li1 port of RECTS (nm).
proc set_pin {text pin rects {layer li1}} {
    set a [string first "  PIN $pin\n" $text]
    set e [string first "  END $pin\n" $text $a]
    set p [string first "    PORT\n" $text $a]
    assert {$a >= 0 && $e > $p && $p > $a} "no PIN $pin in the LEF"
    set port "    PORT\n      LAYER $layer ;\n"
    foreach r $rects { append port "        RECT [join [lmap v $r {format %.3f [expr {$v / 1000.0}]}]] ;\n" }
    append port "    END\n"
    string replace $text $p [expr {$e - 1}] $port
}

# Add a met1 OBS rectangle R (nm) to a LEF text.
proc add_obs {text r} {
    set i [string first "  OBS\n" $text]
    set rect "      LAYER met1 ;\n        RECT [join [lmap v $r {format %.3f [expr {$v / 1000.0}]}]] ;\n"
    if {$i < 0} { return [string map [list "END [lindex [regexp -inline {MACRO (\S+)} $text] 1]\n" "  OBS\n$rect  END\n&"] $text] }
    return "[string range $text 0 [expr {$i + 5}]]$rect[string range $text [expr {$i + 6}] end]"
}

proc lef_copy {name cell text} {
    utfa_write [file join [scratch $cell-$name] $cell.lef] $text
}

# Pin access must fail on LEF copy F with a message matching PATTERN; returns the output.
proc pa_fails {cell f pattern} {
    set out [must_fail $::tcl $::pagate $cell -lef $f -report [file rootname $f].txt]
    assert {[regexp -- $pattern $out]} "wrong reason, wanted /$pattern/: $out"
    return $out
}

foreach cell $cells {
    set dir [utfa_celldir $cell]
    set lef [file join $dir $cell.lef]
    set gds [file join $dir $cell.gds]
    set text [utfa_read $lef]
    set m [lef_macro $lef $cell]
    lassign [pinaccess $cell $m [gds_geom $gds $cell]] - table
    # The signal pin with the most reaching tracks, and its first and last (track y, via x).
    set best ""; set most 0
    foreach line [lrange [split $table \n] 1 end] {
        if {[llength $line] > 2 && [lindex $line 1] > $most} { set best $line; set most [lindex $line 1] }
    }
    set pin [lindex $best 0]
    regexp {^\S+\s+\d+\s+(\S+) \[(\S+?)-} $best -> y1 x1
    regexp {(\S+) \[(\S+?)-[^\]]*\]\s*$} $best -> y2 x2
    lassign [list [nm $y1] [nm $x1] [nm $y2] [nm $x2]] y1 x1 y2 x2
    # mcon footprint (nm) centred at x y
    lassign [dict get [techlef_via] mcon] mx1 my1 mx2 my2
    proc foot {x y {d 0}} "list \[expr {\$x + $mx1}\] \[expr {\$y + $my1 + \$d}\] \[expr {\$x + $mx2}\] \[expr {\$y + $my2}\]"

    # make regenerated and checked build/cells/CELL/CELL.lef
    test regenerated-lef-equals-committed/$cell {
        set committed [file join $::utfa::root cells $cell $cell.lef]
        assert {[file exists $committed]} "no committed $committed: run make lef-update"
        assert {[utfa_read [built $cell $cell.lef]] eq [utfa_read $committed]} "$committed differs from the regenerated LEF: run make lef-update"
    }
    test mag-without-symmetry-x-fails/$cell {
        set d [scratch $cell-mag]
        set mag [file join $d $cell.mag]
        utfa_write $mag [string map {"LEFsymmetry X Y" "LEFsymmetry Y"} [utfa_read [file join $dir $cell.mag]]]
        set out [must_fail $tcl $lefgate $cell -mag $mag -out [file join $d $cell.lef]]
        assert {[regexp {SYMMETRY is 'Y'} $out] && ![file exists [file join $d $cell.lef]]} "wrong outcome: $out"
        assert {[file exists [file join $d $cell.lef.bad]]} "no $cell.lef.bad kept"
    }
    test lef-check-passes/$cell { must_pass $tcl $lefgate $cell -check $lef }
    foreach {name from to pattern} {
        site      {SITE utfa_dh}  {SITE unithd}  {SITE is 'unithd'}
        symmetry  {SYMMETRY X Y ;} {SYMMETRY Y ;} {SYMMETRY is 'Y'}
        class     {CLASS CORE ;}  {CLASS BLOCK ;} {CLASS is 'BLOCK'}
    } {
        test lef-$name-fails/$cell {
            set out [must_fail $tcl $lefgate $cell -check [lef_copy $name $cell [string map [list $from $to] $text]]]
            assert {[regexp -- $pattern $out]} "wrong reason: $out"
        }
    }
    test lef-5nm-short-fails/$cell {
        regexp {SIZE (\S+) BY (\S+) ;} $text all w h
        set bad [string map [list $all "SIZE $w BY [format %.3f [expr {$h - 0.005}]] ;"] $text]
        set out [must_fail $tcl $lefgate $cell -check [lef_copy size $cell $bad]]
        assert {[regexp {SIZE height 5435} $out]} "wrong reason: $out"
    }
    test lef-vgnd-one-rail-fails/$cell {
        set a [string first "  PIN VGND\n" $text]
        set p [string first "    PORT\n" $text $a]
        set q [string first "    END\n" $text $p]
        set bad [string replace $text $p [expr {$q + 8}] ""]
        set out [must_fail $tcl $lefgate $cell -check [lef_copy vgnd $cell $bad]]
        assert {[regexp {PIN VGND met1 .* is not its rails} $out]} "wrong reason: $out"
    }

    test pinaccess-passes/$cell { must_pass $tcl $pagate $cell -report [file join [scratch $cell-pa] pa.txt] }
    test pinaccess-missing-lef-is-bad-input/$cell {
        set rc [catch {exec $tcl $pagate $cell -lef /nonexistent/x.lef 2>@1} out opts]
        assert {[lindex [dict get $opts -errorcode] 2] == 2} "want exit 2: $out"
    }
    # Moved off its shape: the whole pin shifted by one grid step, and by half a micron.
    foreach {name dx dy} {x5nm 5 0 y5nm 0 -5 x500nm 500 0} {
        test pin-moved-$name-fails/$cell {
            set rects [lmap r [dict get [lef_shapes [dict get $m pins $pin ports]] li1] {
                lassign $r a b c d; list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}] }]
            pa_fails $cell [lef_copy moved-$name $cell [set_pin $text $pin $rects]] "$pin rect .* (not on the layout's li1|lies on li1)"
        }
    }
    test pin-on-met1-fails/$cell {
        pa_fails $cell [lef_copy met1 $cell [set_pin $text $pin [list [foot $x1 $y1]] met1]] "$pin is on \\{met1\\}"
    }
    test pin-off-grid-fails/$cell {
        set r [foot $x1 $y1]; lset r 0 [expr {[lindex $r 0] - 1}]
        pa_fails $cell [lef_copy grid $cell [set_pin $text $pin [list $r [foot $x2 $y2]]]] "off the 5 nm grid"
    }
    # Tracks, on every signal pin (the customer's case: CIN moved to where only one met1 track
    # reaches it): the pin cut to the via footprints of its first and last reaching tracks passes
    # (exactly the minimum); to the first alone it fails.
    foreach line [lrange [split $table \n] 1 end] {
        if {[llength $line] <= 2} continue
        set p [lindex $line 0]
        regexp {^\S+\s+\d+\s+(\S+) \[(\S+?)-} $line -> ya xa
        regexp {(\S+) \[(\S+?)-[^\]]*\]\s*$} $line -> yb xb
        lassign [list [nm $ya] [nm $xa] [nm $yb] [nm $xb]] ya xa yb xb
        test pin-$p-exactly-two-tracks-passes/$cell {
            set f [lef_copy two-$p $cell [set_pin $text $p [list [foot $xa $ya] [foot $xb $yb]]]]
            set out [must_pass $tcl $pagate $cell -lef $f -report [file rootname $f].txt]
            assert {[regexp "\n$p +2 " $out]} "table does not show 2 tracks for $p: $out"
        }
        test pin-$p-one-track-fails/$cell {
            pa_fails $cell [lef_copy one-$p $cell [set_pin $text $p [list [foot $xa $ya]]]] "$p is reached by 1 met1 track"
        }
    }
    test pin-mcon-5nm-short-fails/$cell {
        pa_fails $cell [lef_copy short $cell [set_pin $text $pin [list [foot $x1 $y1] [foot $x2 $y2 5]]]] "$pin is reached by 1 met1 track"
    }
    # Spacing: met1 OBS right of the first landing at exactly the met1 spacing passes, 5 nm closer fails.
    lassign [dict get [techlef_via] met1] lx1 ly1 lx2 ly2
    set sp [lindex [dict get [techlef_via] spacing] 0 1]
    foreach {name gap verdict} [list at-spacing $sp pass inside-spacing [expr {$sp - 5}] fail] {
        test obs-$name-$verdict/$cell {
            set ox [expr {$x1 + $lx2 + $gap}]
            set bad [add_obs [set_pin $text $pin [list [foot $x1 $y1] [foot $x2 $y2]]] \
                         [list $ox [expr {$y1 + $ly1}] [expr {$ox + 200}] [expr {$y1 + $ly2}]]]
            set f [lef_copy obs-$name $cell $bad]
            assert {[llength [dict get [lef_macro $f $cell] obs]] > [llength [dict get $m obs]]} "OBS not added"
            if {$verdict eq "pass"} {
                must_pass $tcl $pagate $cell -lef $f -report [file rootname $f].txt
            } else {
                pa_fails $cell $f "$pin is reached by 1 met1 track"
            }
        }
    }
    # Corner to corner the spacing is Euclidean: 100 nm below and 100 nm right of the landing
    # (sqrt(100^2+100^2) >= 140) passes; 95 nm right (138 nm) fails.
    foreach {name gap verdict} {diag-100 100 pass diag-95 95 fail} {
        test obs-$name-$verdict/$cell {
            set ox [expr {$x1 + $lx2 + $gap}]; set oy [expr {$y1 + $ly1 - 100}]
            set bad [add_obs [set_pin $text $pin [list [foot $x1 $y1] [foot $x2 $y2]]] \
                         [list $ox [expr {$oy - 200}] [expr {$ox + 200}] $oy]]
            set f [lef_copy obs-$name $cell $bad]
            if {$verdict eq "pass"} {
                must_pass $tcl $pagate $cell -lef $f -report [file rootname $f].txt
            } else {
                pa_fails $cell $f "$pin is reached by 1 met1 track"
            }
        }
    }
}

# The committed pin-access report is the regenerated one, with a row for every signal pin of every
# cell and the gate's minimum on each.
test pinaccess-report-is-the-regenerated-one {
    set f [file join $::utfa::root reports pinaccess.md]
    assert {[utfa_read $f] eq [utfa_read [file join $::utfa::build pinaccess.md]]} "reports/pinaccess.md is stale: run make lef-update"
    foreach cell [utfa_cells] {
        set fn [utfa_func $cell]
        foreach pin [concat [dict get $fn inputs] [dict get $fn outputs]] {
            assert {[regexp -line "^\\| $cell \\| $pin \\| (\\d+) \\|" [utfa_read $f] -> n]} "no row for $cell $pin"
            assert {$n >= [spec template min_met1_tracks_per_pin]} "$cell $pin: $n tracks"
        }
    }
}

done_tests
