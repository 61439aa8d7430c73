# Gate 1 (flow/template.tcl): every cell of the list passes; damaged GDS copies of it fail.
source [file join [file dirname [info script]] lib.tcl]
source [file join $::utfa::root flow template.tcl]

set tcl [info nameofexecutable]
set gate [file join $::utfa::root flow template.tcl]
set cells [utfa_cells]

# Copy GDS SRC to DST with edits (flattened first). Each op is a list, coordinates in nm:
# text L/D STRING X Y | box L/D X1 Y1 X2 Y2 | cut L/D box | only L/D box | set L/D box |
# move L/D box DX DY (shapes inside box moved).
set ::editpy {
import sys, klayout.db as db
src, dst, cell = sys.argv[1:4]
ly = db.Layout(); ly.read(src)
c = ly.cell(cell); c.flatten(True)
k = 1.0 / (ly.dbu * 1000)
def n(v): return int(round(int(v) * k))
for op in sys.argv[4:]:
    f = op.split()
    l, d = (int(x) for x in f[1].split("/"))
    sh = c.shapes(ly.layer(l, d))
    if f[0] == "text":
        sh.insert(db.Text(f[2], db.Trans(n(f[3]), n(f[4])))); continue
    b = db.Box(n(f[2]), n(f[3]), n(f[4]), n(f[5]))
    texts = [s.text for s in sh.each() if s.is_text()]
    r = db.Region(sh); r.merge()
    if f[0] == "box": r.insert(b)
    elif f[0] == "cut": r -= db.Region(b)
    elif f[0] == "only": r &= db.Region(b)
    elif f[0] == "set": r = db.Region(b)
    elif f[0] == "move":
        part = r & db.Region(b); r = (r - db.Region(b)) + part.moved(n(f[6]), n(f[7]))
    else: raise SystemExit("unknown op " + f[0])
    sh.clear(); sh.insert(r)
    for t in texts: sh.insert(t)
ly.write(dst)
}

proc damaged {name cell ops} {
    set src [file join [utfa_celldir $cell] $cell.gds]
    set dst [file join [scratch $cell-$name] $cell.gds]
    set py [file join [file dirname $dst] edit.py]
    utfa_write $py $::editpy
    exec $::env(PYTHON_EXE) $py $src $dst $cell {*}$ops
    return $dst
}

# The gate on a damaged copy must fail (exit 1) with a message matching PATTERN.
proc fails_with {cell gds pattern} {
    set out [must_fail $::tcl $::gate $cell -gds $gds]
    assert {[regexp -- $pattern $out]} "wrong reason, wanted /$pattern/: $out"
}

foreach cell $cells {
    set gds [file join [utfa_celldir $cell] $cell.gds]
    set g [gds_geom $gds $cell]
    lassign [cell_box $g] - - W H
    set rw [nm [spec template rail_width]]
    lassign [lmap v [spec template nwell_band] {nm $v}] n1 n2
    set top [expr {$H - $rw/2}]; set mid [expr {$H/2}]

    test passes/$cell { must_pass $tcl $gate $cell }

    test missing-gds-is-bad-input/$cell {
        set rc [catch {exec $tcl $gate $cell -gds /nonexistent/x.gds 2>@1} out opts]
        assert {[lindex [dict get $opts -errorcode] 2] == 2} "want exit 2: $out"
    }
    # Rails and labels: a second VPWR on an outer rail, as a label or as a met1 pin shape.
    test vpwr-label-on-top-rail-fails/$cell {
        fails_with $cell [damaged vpwr-top $cell [list "text 68/5 VPWR [expr {$W/2}] $H"]] {label VPWR .* VGND rail}
    }
    test vpwr-label-on-bottom-rail-fails/$cell {
        fails_with $cell [damaged vpwr-bot $cell [list "text 68/5 VPWR [expr {$W/3}] 0"]] {label VPWR .* VGND rail}
    }
    test vpwr-pin-on-outer-rail-fails/$cell {
        fails_with $cell [damaged vpwr-pin $cell [list "box 68/16 0 $top [expr {$W/2}] [expr {$H + $rw/2}]" \
            "text 68/16 VPWR [expr {$W/4}] $H"]] {VPWR .* VGND rail}
    }
    test vgnd-on-middle-rail-fails/$cell {
        fails_with $cell [damaged vgnd-mid $cell [list "text 68/5 VGND [expr {$W/2}] $mid"]] {label VGND .* VPWR rail}
    }
    test rail-5nm-narrow-fails/$cell {
        fails_with $cell [damaged rail-narrow $cell [list "cut 68/20 0 [expr {$rw/2 - 5}] $W [expr {$rw/2}]"]] {VGND rail at y=0.0: met1 does not cover}
    }
    test rail-5nm-wide-fails/$cell {
        fails_with $cell [damaged rail-wide $cell [list "box 68/20 0 [expr {$mid + $rw/2}] $W [expr {$mid + $rw/2 + 5}]"]] {VPWR rail .* wider}
    }
    test rail-short-of-full-width-fails/$cell {
        fails_with $cell [damaged rail-short $cell [list "cut 68/20 [expr {$W - 5}] [expr {$mid - $rw}] $W [expr {$mid + $rw}]"]] {VPWR rail .* does not cover}
    }
    # Nwell: exactly the band passes; 5 nm less on any side, or a 5 nm gap, fails.
    test nwell-exactly-band-passes/$cell {
        must_pass $tcl $gate $cell -gds [damaged nwell-band $cell [list "set 64/20 0 $n1 $W $n2"]]
    }
    foreach {name box} [list top [list 0 $n1 $W [expr {$n2 - 5}]] bottom [list 0 [expr {$n1 + 5}] $W $n2] \
                             left [list 5 $n1 $W $n2] right [list 0 $n1 [expr {$W - 5}] $n2]] {
        test nwell-5nm-short-$name-fails/$cell {
            fails_with $cell [damaged nwell-$name $cell [list "set 64/20 $box"]] {nwell does not cover}
        }
    }
    test nwell-gap-fails/$cell {
        set x [expr {($W / 2 / 5) * 5}]
        fails_with $cell [damaged nwell-gap $cell [list "cut 64/20 $x -1000 [expr {$x + 5}] [expr {$H + 1000}]"]] {nwell does not cover}
    }
    # Outline: 5 nm short (boundary and top rail moved down 5 nm), 5 nm tall, off the site width.
    test 5nm-short-fails/$cell {
        fails_with $cell [damaged short $cell [list "set 235/4 0 0 $W [expr {$H - 5}]" "set 81/4 0 0 $W [expr {$H - 5}]" \
            "move 68/20 -1000 [expr {$H - $rw}] [expr {$W + 1000}] [expr {$H + $rw}] 0 -5"]] {cell height 5435 nm}
    }
    test 5nm-tall-fails/$cell {
        fails_with $cell [damaged tall $cell [list "set 235/4 0 0 $W [expr {$H + 5}]" "set 81/4 0 0 $W [expr {$H + 5}]"]] {cell height 5445 nm}
    }
    test width-off-site-fails/$cell {
        fails_with $cell [damaged wide $cell [list "set 235/4 0 0 [expr {$W + 5}] $H" "set 81/4 0 0 [expr {$W + 5}] $H"]] {not a multiple}
    }
    test standardc-off-boundary-fails/$cell {
        fails_with $cell [damaged sc-off $cell [list "set 81/4 0 0 $W [expr {$H - 5}]"]] {areaid.standardc box}
    }
    test no-standardc-fails/$cell {
        fails_with $cell [damaged no-sc $cell [list "cut 81/4 -1000 -1000 [expr {$W + 1000}] [expr {$H + 1000}]"]] {no areaid.standardc}
    }
}

done_tests
