# Gates 4 and 5 on every cell of the list: LVS against the CDL schematic (with its net-name and
# contact-column checks), the device count, and the extracted cell's logic check against the
# Verilog model at every corner; each with damaged copies that must fail with the gate's FAIL line
# and reason, at the sites of the cell's cells/CELL/CELL.faults.tcl or found in its built views.
# shard: cell (tests/run.tcl runs this file once per cell of the list, side by side)
source [file join [file dirname [info script]] lib.tcl]
source [file join $::utfa::root flow devcount.tcl]
source [file join $::utfa::root flow lvs.tcl]   ;# lvs_verdict, subckt_ports, port_order, contact_rules, phys_py
set flow [file join $::utfa::root flow]
set py [phys_python]
set cells [test_cells]

# A damaged copy of CELL's layout in scratch NAME with the erases and labels of fault KEY.
proc faulty_mag {cell name key} {
    set d [scratch $name/$cell]
    lassign [fault_edits [dict get [cell_faults $cell] $key]] erases labels
    return [list $d [damage_mag $cell [built $cell $cell.mag] $d $erases $labels]]
}

# A copy of CELL's layout in scratch NAME with the labels of inputs A and B exchanged, checked to be
# exactly that (a plant that changes nothing must fail the test, not pass it).
proc swapped_mag {cell name a b} {
    set d [scratch $name/$cell]
    set src [built $cell $cell.mag]
    set mag [swap_labels $cell $src $d $a $b]
    set was [mag_labels $src]; set now [mag_labels $mag]
    assert {[lsearch -index 0 $was $a] >= 0 && [lsearch -index 0 $was $b] >= 0} "$src has no $a or no $b label"
    set want [lmap l $was { set n [lindex $l 0]; lset l 0 [expr {$n eq $a ? $b : ($n eq $b ? $a : $n)}] }]
    assert {$now eq $want && $now ne $was} "the copy's labels are not $cell's with $a and $b exchanged: $now"
    return [list $d $mag]
}

# The layers a Magic contact type stands on (its residues, e.g. ndiff and locali under ndiffc),
# from the `types` and `contact` sections of the kit's Magic tech file.
proc contact_residues {layer} {
    set section ""; set names {}
    foreach line [split [utfa_read [file join [utfa_kit] libs.tech magic sky130A.tech]] \n] {
        set w [regexp -inline -all {\S+} $line]
        if {[llength $w] == 1 && [lindex $w 0] in {types contact end}} { set section [lindex $w 0]; continue }
        if {$section eq "types" && [llength $w] == 2 && $layer in [split [lindex $w 1] ,]} {
            set names [split [lindex $w 1] ,]
        }
        if {$section eq "contact" && [llength $w] == 3 && [lindex $w 0] in $names} { return [lrange $w 1 2] }
    }
    error "$layer is no contact type of the kit's Magic tech file"
}

# A copy of CELL's layout in scratch NAME with each only_contact site repainted SIZE um square from
# its lower left corner (below the contact's minimum size, Magic writes no cut for it into a GDS);
# the layers it stood on are painted back first, so only the cut shrinks.
proc undersize_contact_mag {cell name size} {
    set d [scratch $name/$cell]
    lassign [fault_edits [dict get [cell_faults $cell] only_contact]] erases
    set paints {}
    foreach e $erases {
        lassign $e layer x0 y0 x1 y1
        assert {$x1 - $x0 > $size && $y1 - $y0 > $size} "only_contact site $e is not wider than $size um"
        foreach r [contact_residues $layer] { lappend paints [lreplace $e 0 0 $r] }
        lappend paints [list $layer $x0 $y0 [format %.3f [expr {$x0 + $size}]] [format %.3f [expr {$y0 + $size}]]]
    }
    return [list $d [damage_mag $cell [built $cell $cell.mag] $d $erases {} $paints]]
}

# Reasons the .mag MAG of CELL does not match its CDL when Magic extracts the .mag itself, not a GDS
# of it (how LVS ran before it read the GDS back); none = a match.
proc mag_lvs {cell mag dir} {
    file mkdir $dir
    file copy -force $mag [file join $dir $cell.mag]
    set sp [file join $dir $cell.spice]
    utfa_magic $dir direct [join [list "cd [list $dir]" "load $cell" "extract path [list $dir]" \
        "extract do local" "extract all" "ext2spice lvs" "ext2spice -o [list $sp]"] \n]
    utfa_run [file join $dir netgen.log] netgen -batch lvs "$sp $cell" "[file join [utfa_cellsrc $cell] $cell.cdl] $cell" \
        [file join [utfa_kit] libs.tech netgen sky130A_setup.tcl] [file join $dir lvs.out] -json
    lvs_verdict [file join $dir lvs.out] [file join $dir lvs.json]
}

# The cell's CDL with the first transistor line dropped (-1) or repeated under a new name (+1).
proc cdl_off_by {cell delta dir} {
    set lines [split [utfa_read [file join [utfa_cellsrc $cell] $cell.cdl]] \n]
    set i [lsearch -regexp $lines {^\s*[Xx]\S*\s.*fet}]
    assert {$i >= 0} "no transistor line in $cell.cdl"
    set x [lindex $lines $i]
    set lines [expr {$delta < 0 ? [lreplace $lines $i $i] : [linsert $lines $i [regsub {^(\s*\S+)} $x {\1_EXTRA}]]}]
    return [utfa_write [file join $dir $cell.cdl] [join $lines \n]]
}

# A copy of CELL's CDL in DIR where the first output's pull-up (a pull-up-type device from the
# output to VPWR) has FROM replaced by TO.
proc pullup_changed {cell from to dir} {
    set out0 [lindex [dict get [utfa_func $cell] outputs] 0]
    set lines [split [utfa_read [file join [utfa_cellsrc $cell] $cell.cdl]] \n]
    set i [lsearch -regexp $lines "^\\s*X\\S+\\s+$out0\\s+\\S+\\s+VPWR\\s+VPB\\s+[spec template pull_up_device]\\s"]
    assert {$i >= 0} "no pull-up from $out0 to VPWR in $cell.cdl"
    lset lines $i [string map [list $from $to] [lindex $lines $i]]
    return [utfa_write [file join $dir $cell.cdl] [join $lines \n]]
}

# netgen's tolerance of property PROP (w or l) for device MODEL, from the kit's netgen setup file:
# its blocks `set devices {}`, `lappend devices NAME ...`, then `property "-circuitN $dev"
# tolerance {w T} {l T}` for each device of the block.
proc netgen_tolerance {model prop} {
    set f [file join [utfa_kit] libs.tech netgen sky130A_setup.tcl]
    set devs {}; set tol {}
    foreach line [split [utfa_read $f] \n] {
        if {[regexp {^\s*set devices \{\}} $line]} { set devs {} }
        if {[regexp {^\s*lappend devices (.*)$} $line -> names]} { lappend devs {*}$names }
        if {$model in $devs && [regexp {^\s*property "-circuit[12] \$dev" tolerance (.*)$} $line -> pairs]} {
            foreach pair $pairs { if {[lindex $pair 0] eq $prop} { lappend tol [lindex $pair 1] } }
        }
    }
    assert {[llength [lsort -unique $tol]] == 1} "$f: tolerances of $prop for $model: '$tol', want one"
    return [lindex $tol 0]
}

# The first transistor of CDL (a dict as devcount_netlist gives) that netgen merges with no other:
# the setup file merges devices of one model and L, gate and bulk between the same two nets and
# adds their W, so a change to one of those would be judged on the sum (or, for L, part them).
proc lone_device {cell cdl} {
    set devs [devcount_netlist $cdl $cell]
    set keys [lmap d $devs {
        list [dict get $d model] [dict get $d g] [dict get $d b] [lsort [list [dict get $d d] [dict get $d s]]]
    }]
    foreach d $devs k $keys {
        if {[llength [lsearch -all -exact $keys $k]] == 1} { return $d }
    }
    error "every transistor of $cdl is in parallel with another"
}

# The statement of instance NAME in netlist FILE: {first-line lines text}, its `+` lines joined.
proc cdl_statement {file name} {
    set hits [lmap {at text} [netlist_lines $file] {
        if {[regexp {^\s*(\S+)} $text -> first] && $first eq $name} { list $at $text } else continue
    }]
    assert {[llength $hits] == 1} "$file: [llength $hits] statements of $name, want one"
    lassign [lindex $hits 0] at text
    set lines [split [utfa_read $file] \n]
    set n 1
    while {[string index [string trimleft [lindex $lines [expr {$at - 1 + $n}]]] 0] eq "+"} { incr n }
    return [list $at $n $text]
}

# Property PROP (w, l) of instance NAME in netlist FILE, a plain number.
proc cdl_param {file name prop} {
    set text [lindex [cdl_statement $file $name] 2]
    assert {[regexp -nocase "\\s$prop=(\\S+)" $text -> v] && [string is double -strict $v]} "$file: $name has no plain $prop=: $text"
    return $v
}

# A copy of netlist FILE in DIR (same file name) with property PROP of instance NAME set to VALUE.
proc cdl_with {file name prop value dir} {
    lassign [cdl_statement $file $name] at n text
    assert {[regsub -nocase "(\\s$prop=)\\S+" $text "\\1$value" new] == 1} "$file: $name has no $prop="
    set lines [lreplace [split [utfa_read $file] \n] [expr {$at - 1}] [expr {$at + $n - 2}] $new]
    return [utfa_write [file join $dir [file tail $file]] [join $lines \n]]
}

# {w W l L}: the layout's W and L that netgen holds CDL device NAME of CELL against, as its report
# prints them (6 significant digits), read from the property errors of LVS on a copy with that
# device's W and L doubled; netgen names a schematic X instance without its X. Kept per device.
set layout_wl_seen [dict create]
proc layout_wl {cell name} {
    if {[dict exists $::layout_wl_seen $cell $name]} { return [dict get $::layout_wl_seen $cell $name] }
    set d [scratch lvs_layout_wl/$cell]
    set f [file join [utfa_cellsrc $cell] $cell.cdl]
    foreach p {w l} { set f [cdl_with $f $name $p [expr {2 * [cdl_param $f $name $p]}] $d] }
    set out [must_fail tclsh [file join $::flow lvs.tcl] $cell -cdl $f -out $d]
    set wl [dict create]
    foreach {- p v} [regexp -all -inline -line "property error: \\S+ vs\\. \\S+:[string range $name 1 end]: (w|l) circuit1: (\\S+) " $out] {
        dict set wl $p $v
    }
    assert {[dict size $wl] == 2} "no w and l property errors of $name with both doubled: $out"
    dict set ::layout_wl_seen $cell $name $wl
    return $wl
}

# A copy of CELL's CDL in DIR with property PROP (w or l) of its first lone device K times netgen's
# tolerance off the layout's value, in netgen's measure. Returns {path device layout-value}.
# Measured with netgen 1.5.321: a W or L fails when 2|a - b| / (a + b) > tolerance, the difference
# over the mean of the two values and not strict (layout 0.65: 0.6565326 and 0.6435324 pass,
# 0.6565327 and 0.6435323 fail, about 0.65 x 1.005 / 0.995 and 0.65 x 0.995 / 1.005; W 199 against
# 201, exactly 1 %, passes). The value is written with 10 digits; the layout's value comes from
# netgen's report with 6 (up to 5e-6 of itself off, which moves netgen's measure by as much: 5e-4
# of a 1 % tolerance), so K = 1 +- 0.01 keeps 20 x that away from the limit.
proc cdl_off_tolerance {cell prop k dir} {
    set cdl [file join [utfa_cellsrc $cell] $cell.cdl]
    set dev [lone_device $cell $cdl]
    set name [dict get $dev name]
    set ref [dict get [layout_wl $cell $name] $prop]
    set tol [netgen_tolerance [dict get $dev model] $prop]
    set v [format %.10g [expr {$ref * (2 + $k * $tol) / (2 - $k * $tol)}]]
    return [list [cdl_with $cdl $name $prop $v $dir] $name $ref]
}

# The logic check cannot see a CDL change that keeps the wiring: it simulates the extraction (which
# the LVS run in DIR wrote again from the same GDS: byte for byte the built one) and reads the CDL
# only for the pass nodes it probes (the same in CDL); so the built reports stand, and they pass.
proc logic_check_unchanged {cell cdl dir} {
    foreach f [list $cell.pex.spice $cell.lvs.spice] {
        assert {[utfa_read [file join $dir $f]] eq [utfa_read [built $cell $f]]} "$f differs from the built one"
    }
    assert {[pass_nodes $cell $cdl] eq [pass_nodes $cell]} "the pass nodes of $cdl differ"
    foreach c [dict keys [spec corners]] {
        set rpt [utfa_read [built $cell sim.$c.rpt]]
        assert {[string match "logic check $cell at $c: pass*" $rpt]} $rpt
    }
}

# The first two signal pins of CELL, in the order of its .subckt line, that a CDL cannot exchange
# and still describe the layout: two inputs the function is not symmetric in, or an input and an
# output (the output's driver would sit on the input pin). Two inputs the function is symmetric in
# may be drawn symmetric too, and exchanging them is then no fault.
proc swap_pins {cell ports} {
    set f [utfa_func $cell]
    set ins [dict get $f inputs]
    set sig [lmap p $ports { if {$p in $ins || $p in [dict get $f outputs]} { set p } else continue }]
    foreach a $sig {
        foreach b [lrange $sig [expr {[lsearch -exact $sig $a] + 1}] end] {
            if {($a in $ins) != ($b in $ins)} { return [list $a $b] }
            if {$a in $ins && $b in $ins && ![catch {check_input_swap "" $f [list $a $b]}]} { return [list $a $b] }
        }
    }
    error "$cell has no two pins to exchange"
}

# A copy of CELL's CDL in DIR with the names of two pins (swap_pins) exchanged on every line of its
# .subckt (the .subckt line, *.PININFO, the devices): the same schematic with the two pins trading
# places. Returns {path a b}. (Two ports exchanged in the .subckt line alone, cdl_header_swapped,
# netgen calls a match: it matches the top cell's pins by name; lvs.tcl's port order check fails it.)
proc cdl_pins_swapped {cell dir} {
    set src [file join [utfa_cellsrc $cell] $cell.cdl]
    set ports [subckt_ports $src $cell]
    lassign [swap_pins $cell $ports] a b
    set in 0
    set lines [lmap line [split [utfa_read $src] \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s" $line]} { set in 1 }
        if {$in} {
            set line [join [lmap t [split $line " "] {
                regexp {^([^:=]*)(.*)$} $t -> n rest
                expr {$n eq $a ? "$b$rest" : ($n eq $b ? "$a$rest" : $t)}
            }] " "]
        }
        if {[regexp -nocase {^\s*\.ends} $line]} { set in 0 }
        set line
    }]
    set cdl [utfa_write [file join $dir $cell.cdl] [join $lines \n]]
    set want [lmap p $ports { expr {$p eq $a ? $b : ($p eq $b ? $a : $p)} }]
    assert {[subckt_ports $cdl $cell] eq $want} "the copy's ports are not $ports with $a and $b exchanged: [subckt_ports $cdl $cell]"
    assert {[devcount_netlist $cdl $cell] ne [devcount_netlist $src $cell]} "exchanging $a and $b changed no device"
    return [list $cdl $a $b]
}

# A copy of CELL's CDL in DIR with the first two ports of its .subckt line exchanged and no other
# change (asserted). Returns {path ports}, PORTS the copy's.
proc cdl_header_swapped {cell dir} {
    set src [file join [utfa_cellsrc $cell] $cell.cdl]
    set lines [split [utfa_read $src] \n]
    set n [lsearch -regexp $lines "(?i)^\\s*\\.subckt\\s+$cell\\s"]
    assert {$n >= 0} "no .subckt $cell line in $src"
    set line [lindex $lines $n]
    assert {[regsub {^(\s*\S+\s+\S+\s+)(\S+)(\s+)(\S+)} $line {\1\4\3\2} new]} "fewer than two ports on: $line"
    set cdl [utfa_write [file join $dir $cell.cdl] [join [lreplace $lines $n $n $new] \n]]
    set copy [split [utfa_read $cdl] \n]
    set differ [lmap a $lines b $copy i [lsearch -all $lines *] { if {$a ne $b} { set i } else continue }]
    assert {$differ eq [list $n]} "the copy differs from $src in lines $differ, not in line [expr {$n + 1}] alone"
    set ports [subckt_ports $src $cell]
    set want [list [lindex $ports 1] [lindex $ports 0] {*}[lrange $ports 2 end]]
    assert {[lindex $ports 0] ne [lindex $ports 1] && [subckt_ports $cdl $cell] eq $want} \
        "the copy's ports are not $ports with the first two exchanged: [subckt_ports $cdl $cell]"
    return [list $cdl $want]
}

# The reason lines of a gate's failing run OUT (from must_fail), after its FAIL line HEAD: each with
# its two leading spaces; an error if OUT does not start with HEAD.
proc fail_reasons {out head} {
    set lines [split [string trim [regsub {\nchild process exited abnormally$} $out ""]] \n]
    assert {[lindex $lines 0] eq $head} "no FAIL line '$head':\n$out"
    lrange $lines 1 end
}

# The diffusion contact columns of CELL's built GDS as flow/contacts.py lists them (the gate's own
# engine, with the gate's rule values): {x y0 y1 kind cuts fit bottoms} each, in um.
proc contact_columns_of {cell} {
    set res [phys_py contacts.py [built $cell $cell.gds] $cell {*}[contact_rules]]
    lmap {- x y0 y1 kind n m at} [regexp -all -inline -line {^COLUMN x (\S+) y (\S+) (\S+) kind (\S+) cuts (\d+) fit (\d+) at (\S+)$} $res] {
        list $x $y0 $y1 $kind $n $m [split $at ,]
    }
}

# A copy of CELL's layout in scratch NAME with the top cut of its first column of two or more cuts
# drawn as diffusion and li1 instead (a cut line deleted from the painting script leaves just that:
# the column's li1 and diffusion are drawn apart from its cuts). Returns {dir mag column}.
proc lost_cut_mag {cell name} {
    set d [scratch $name/$cell]
    foreach col [contact_columns_of $cell] {
        lassign $col x y0 y1 kind n m at
        if {$n < 2} continue
        set c [expr {$kind eq "n" ? "ndiffc" : "pdiffc"}]
        set h [expr {[lindex [contact_rules] 0] / 2.0}]
        set b [lindex $at end]
        set box [list [format %.3f [expr {$x - $h}]] $b [format %.3f [expr {$x + $h}]] [format %.3f [expr {$b + 2 * $h}]]]
        set paints [lmap r [contact_residues $c] { list $r {*}$box }]
        return [list $d [damage_mag $cell [built $cell $cell.mag] $d [list [list $c {*}$box]] {} $paints] $col]
    }
    error "$cell has no contact column of two or more cuts"
}

# A copy of CELL's layout in DIR with two internal nets named: MODE swap gives each the other's
# schematic name, MODE same its own. The nets are the first two of the built lvs.nets (netgen's
# match of every layout net) that are no port of the CDL and can carry a li1 label: a labelled net
# (its label's text changed) or one with Magic's name a_X_Y# (X, Y: the node's lower left point,
# in the .mag's units) on source/drain diffusion that holds a cut (a label added on li1 over the
# cut: a label on diffusion does not survive Magic's GDS write and read). Returns
# {dir mag {layout schematic new} ...}.
proc named_nets_mag {cell name mode} {
    set d [scratch $name/$cell]
    set src [built $cell $cell.mag]
    set ports [subckt_ports [file join [utfa_cellsrc $cell] $cell.cdl] $cell]
    set cands {}
    foreach line [split [utfa_read [built $cell lvs.nets]] \n] {
        if {[string match #* $line] || [llength $line] != 2} continue
        lassign $line l sch
        if {$sch ni $ports && $sch ne "-"} { lappend cands $l $sch }
    }
    # the .mag's unit: the cell's height in um over its FIXED_BBOX height in .mag units
    assert {[regexp -line {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} [utfa_read $src] -> - b0 - b1]} "no FIXED_BBOX in $src"
    set unit [expr {2.0 * [spec template row_height] / ($b1 - $b0)}]
    set labelled [lmap l [mag_labels $src] { lindex $l 0 }]
    # where each candidate can be named: "label" or the point on li1 (um) over a cut of its diffusion
    set script {
import re, sys
import klayout.db as db
src, name, unit = sys.argv[1:4]
ly = db.Layout(); ly.read(src)
cell = ly.cell(name)
def reg(l, d):
    li = ly.find_layer(l, d)
    return db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region()
sd, cuts = reg(65, 20) - reg(66, 20), reg(66, 44)
for layout in sys.argv[4:]:
    m = re.match(r"^a_(n?\d+)_(n?\d+)#$", layout)
    if not m:
        continue
    x, y = [(int(v.replace("n", "-")) + 0.5) * float(unit) / ly.dbu for v in m.groups()]
    p = db.Point(int(round(x)), int(round(y)))
    for q in sd.each():
        if q.inside(p):
            inside = [c.bbox() for c in cuts.each() if not db.Region(c).inside(db.Region(q)).is_empty()]
            if inside:
                c = inside[0].center()
                print("%s %.3f %.3f" % (layout, c.x * ly.dbu, c.y * ly.dbu))
}
    set points [dict create]
    foreach {l x y} [exec $::py - [built $cell $cell.gds] $cell $unit {*}[dict keys $cands] << $script] { dict set points $l [list $x $y] }
    set chosen {}
    dict for {l sch} $cands {
        if {$l in $labelled || [dict exists $points $l]} { lappend chosen $l $sch }
    }
    assert {[llength $chosen] >= 4} "$cell: fewer than two internal nets can carry a li1 label: $cands"
    lassign $chosen la sa lb sb
    set new [dict create $la [expr {$mode eq "swap" ? $sb : $sa}] $lb [expr {$mode eq "swap" ? $sa : $sb}]]
    # labels renamed in the .mag's text, then labels added in Magic
    set lines [lmap line [split [utfa_read $src] \n] {
        if {[regexp {^([fr]label .* )(\S+)$} $line -> head n] && [dict exists $new $n]} { set line $head[dict get $new $n] }
        set line
    }]
    set mag [utfa_write [file join $d $cell.mag] [join $lines \n]]
    set adds {}
    dict for {l n} $new {
        if {![dict exists $points $l]} continue
        lassign [dict get $points $l] x y
        lappend adds [list $n locali [format %.3f [expr {$x - 0.005}]] [format %.3f [expr {$y - 0.005}]] [format %.3f [expr {$x + 0.005}]] [format %.3f [expr {$y + 0.005}]]]
    }
    if {[llength $adds]} { set mag [damage_mag $cell $mag $d {} $adds] }
    set named [lmap l [list $la $lb] { list $l [dict get $cands $l] [dict get $new $l] }]
    foreach n $named {
        assert {[lindex $n 2] in [lmap x [mag_labels $mag] { lindex $x 0 }]} "the copy has no label [lindex $n 2]"
    }
    return [list $d $mag {*}$named]
}

foreach cell $cells {
    test faults_file/$cell { cell_faults $cell }

    test lvs_matches/$cell {
        set rpt [utfa_read [built $cell lvs.rpt]]
        assert {[string match "LVS $cell: match*" $rpt]} $rpt
    }

    test lvs_fails_without_the_only_contact_of_a_node/$cell {
        lassign [faulty_mag $cell no_contact only_contact] d mag
        set out [must_fail tclsh [file join $flow lvs.tcl] $cell -mag $mag -out $d]
        assert {[string match "*LVS $cell: FAIL*netgen: Final result: *" $out]} $out
    }

    # The node's only contact drawn 0.165 um square (licon.1 / ct.1 want 0.17): the .mag still
    # connects through it, and extracted directly it matches; the GDS that ships has no cut there.
    test lvs_fails_with_an_undersize_only_contact/$cell {
        lassign [undersize_contact_mag $cell undersize 0.165] d mag
        set direct [mag_lvs $cell $mag [file join $d direct]]
        assert {![llength $direct]} "the damaged .mag extracted directly does not match (the plant shows no hole): $direct"
        set out [must_fail tclsh [file join $flow lvs.tcl] $cell -mag $mag -out $d]
        assert {[string match "*LVS $cell: FAIL*netgen: Final result: *" $out]} $out
    }

    test lvs_fails_with_the_inner_node_cut/$cell {
        lassign [faulty_mag $cell inner_cut node_cut] d mag
        set out [must_fail tclsh [file join $flow lvs.tcl] $cell -mag $mag -out $d]
        assert {[string match "LVS $cell: FAIL\n*  netgen: Final result: *" $out]} $out
    }

    # A cut of a contact column of two or more drawn as diffusion and li1: netgen matches (the node
    # keeps its other cut), the contact-column check fails that column alone.
    test lvs_fails_with_a_cut_of_a_contact_column_lost/$cell {
        lassign [lost_cut_mag $cell lost_cut] d mag col
        lassign $col x y0 y1 kind n m
        set out [must_fail tclsh [file join $flow lvs.tcl] $cell -mag $mag -out $d]
        set why [fail_reasons $out "LVS $cell: FAIL"]
        set want "  contacts: column at x $x um on diffusion $y0..$y1 um holds [expr {$n - 1}] licon cuts where $m fit"
        assert {$why eq [list $want]} "want the one reason '$want':\n$out"
        assert {[lindex [regexp -all -inline {Final result: [^\n]*} [utfa_read [file join $d lvs.out]]] end] eq "Final result: Circuits match uniquely."} \
            "netgen did not match the copy: the contact check is not what fails it"
    }

    # Two internal nets named each with the other's schematic name: netgen matches by topology, the
    # net-name check fails both; named with their own names, LVS passes (the names land on the nets).
    test lvs_fails_with_two_internal_net_names_exchanged/$cell {
        set named [lassign [named_nets_mag $cell net_names_swapped swap] d mag]
        set out [must_fail tclsh [file join $flow lvs.tcl] $cell -mag $mag -out $d]
        set why [fail_reasons $out "LVS $cell: FAIL"]
        set want [lsort [lmap n $named { lassign $n - sch new; string cat "  net names: layout net $new is the schematic's net $sch" }]]
        assert {[lsort $why] eq $want} "want [join $want {; }]:\n$out"
    }
    test lvs_passes_with_internal_nets_named_as_the_schematic/$cell {
        set named [lassign [named_nets_mag $cell net_names_same same] d mag]
        set out [must_pass tclsh [file join $flow lvs.tcl] $cell -mag $mag -out $d]
        assert {[string match "*LVS $cell: Circuits match uniquely*" $out]} $out
        foreach n $named {
            lassign $n - sch
            assert {[regexp -line "^$sch\\s+$sch\$" [utfa_read [file join $d lvs.nets]]]} "$sch is not a layout net named so: [utfa_read [file join $d lvs.nets]]"
        }
    }

    test lvs_rejects_two_labels_of_one_signal/$cell {
        # An output's li1 cut in two and both pieces labelled: netgen alone would call it a match.
        lassign [faulty_mag $cell two_labels output_split] d mag
        set out [must_fail tclsh [file join $flow lvs.tcl] $cell -mag $mag -out $d]
        assert {[string match "LVS $cell: FAIL\n*  signal * is labelled more than once*" $out]} $out
    }

    # One device's W, then its L (the first device netgen merges with no other), set 1.01 x the kit's
    # tolerance off the layout's in netgen's measure (cdl_off_tolerance) fails with netgen's property
    # error; the device count and the logic check, which that cannot change, still pass. 0.99 x passes.
    foreach prop {w l} {
        test lvs_fails_with_one_device_${prop}_just_past_the_tolerance/$cell {
            set d [scratch ${prop}_past/$cell]
            lassign [cdl_off_tolerance $cell $prop 1.01 $d] cdl name ref
            set out [must_fail tclsh [file join $flow lvs.tcl] $cell -cdl $cdl -out $d]
            set errs [regexp -all -inline -line {property error: .*} $out]
            assert {[llength $errs] == 1 && [string match "property error: * vs. *:[string range $name 1 end]: $prop circuit1: $ref circuit2: * (delta=*" [lindex $errs 0]]} $out
            must_pass tclsh [file join $flow devcount.tcl] $cell -cdl $cdl
            logic_check_unchanged $cell $cdl $d
        }
        test lvs_passes_with_one_device_${prop}_just_inside_the_tolerance/$cell {
            set d [scratch ${prop}_inside/$cell]
            set cdl [lindex [cdl_off_tolerance $cell $prop 0.99 $d] 0]
            set out [must_pass tclsh [file join $flow lvs.tcl] $cell -cdl $cdl -out $d]
            assert {[string match "*LVS $cell: Circuits match uniquely*" $out]} $out
        }
    }

    # Two pins exchanged in the CDL (cdl_pins_swapped): netgen matches the nets and names the pins.
    test lvs_fails_with_two_pins_swapped_in_the_cdl/$cell {
        set d [scratch cdl_pins_swapped/$cell]
        lassign [cdl_pins_swapped $cell $d] cdl a b
        set out [must_fail tclsh [file join $flow lvs.tcl] $cell -cdl $cdl -out $d]
        assert {[string match "*netgen: Final result: Top level cell failed pin matching.*" $out]} $out
        foreach {x y} [list $a $b $b $a] {
            assert {[string match "*pin mismatch: layout $x, schematic $y\n*" "$out\n"]} $out
        }
    }

    # The CDL's .subckt line with its first two ports exchanged and nothing else (cdl_header_swapped):
    # netgen, matching the top cell's pins by name, calls it a match; the port order check fails it.
    test lvs_fails_with_two_ports_swapped_in_the_subckt_line/$cell {
        set d [scratch cdl_header_swapped/$cell]
        lassign [cdl_header_swapped $cell $d] cdl ports
        set out [must_fail tclsh [file join $flow lvs.tcl] $cell -cdl $cdl -out $d]
        set layout [subckt_ports [built $cell $cell.lvs.spice] $cell]
        assert {[string match "*LVS $cell: FAIL\n  port order: schematic $ports vs layout $layout\n*" "$out\n"]} $out
        assert {[lindex [regexp -all -inline {Final result: [^\n]*} [utfa_read [file join $d lvs.out]]] end] eq "Final result: Circuits match uniquely."} \
            "netgen did not match the copy: the port order check is not what fails it"
    }

    # Device count (make's devcount.ok gate): the cell passes; one device short or over fails.
    test devcount_passes/$cell {
        assert {[file exists [built $cell devcount.ok]]}
        must_pass tclsh [file join $flow devcount.tcl] $cell
    }
    foreach {name delta} {one_short -1 one_over 1} {
        test devcount_schematic_${name}_fails/$cell {
            set cdl [cdl_off_by $cell $delta [scratch devcount_$name/$cell]]
            set out [must_fail tclsh [file join $flow devcount.tcl] $cell -cdl $cdl]
            assert {[regexp {schematic: FAIL} $out] && [regexp {layout: ok} $out]} $out
        }
    }

    test logic_matches_model_at_every_corner/$cell {
        # 2^n states, n*2^n single-input transitions: the walk is n*2^n steps plus the start
        set n [llength [dict get [utfa_func $cell] inputs]]
        foreach c [dict keys [spec corners]] {
            set rpt [utfa_read [built $cell sim.$c.rpt]]
            assert {[string match "logic check $cell at $c: pass*" $rpt]} $rpt
            set rows [regexp -all -line {^\s*\d+\s+[01 ]+\s+\d} $rpt]
            assert {$rows == $n * (1 << $n) + 1} "walk length in $c: $rows rows for $n inputs"
        }
    }

    # Settling, at every corner: the limit moved 2 ps under the cell's worst output settle, then under
    # its worst supply settle, fails exactly the steps whose settle time is past it, each for its own
    # reason, and no other; 2 ps over the worst of both passes.
    foreach c [dict keys [spec corners]] {
        test settle_limit_just_past_the_cell_fails/$cell/$c {
            # the make run's walk (build/cells/CELL/sim/CORNER), judged again with the limits moved
            set rpt [utfa_read [built $cell sim.$c.rpt]]
            assert {[regexp {worst output settle (\S+) ns, worst supply settle (\S+) ns} $rpt -> to ts]} $rpt
            lassign [read_run $cell $c [file dirname [built $cell sim.$c.rpt]] [scratch settle/$cell/$c]] sim model
            set supply [spec tolerances logic_settle_supply_ua]
            foreach {lim kind} [list [expr {$to - 0.002}] output [expr {$ts - 0.002}] supply] {
                lassign [logic_verdict $cell $c $sim $model $lim $supply] v rows
                # the steps whose output / supply settle time is past the moved limit, from the rows
                set past [dict create output {} supply {}]; set late {}
                foreach r [lrange $rows 1 end] k [lsearch -all [lrange $rows 1 end] *] {
                    assert {[regexp {^\s*(\d+) .* settle (\S+) (\S+) ns$} $r -> st a b]} "row: $r"
                    if {$a > $lim} { dict lappend past output [expr {$k + 1}]; lappend late $st }
                    if {$b > $lim} { dict lappend past supply [expr {$k + 1}] }
                }
                assert {[llength [dict get $past $kind]]} "limit $lim ns: no step past it in $kind"
                # exactly those steps fail, each for its own reason; a level at the limit is wrong
                # only in a state that a late output step enters
                set seen [dict create output {} supply {}]
                foreach w $v {
                    if {[regexp "^$c step (\\d+) \\(state \\d+\\): outputs settle at " $w -> k]} {
                        dict lappend seen output $k
                    } elseif {[regexp "^$c step (\\d+) \\(state \\d+\\): supply current above " $w -> k]} {
                        dict lappend seen supply $k
                    } elseif {![regexp "^$c state (\\d+): " $w -> st] || $st ni $late} {
                        error "limit $lim ns: $w"
                    }
                }
                foreach x {output supply} {
                    assert {[lsort -integer [dict get $seen $x]] eq [lsort -integer [dict get $past $x]]} \
                        "limit $lim ns: $x failures at steps [dict get $seen $x], past the limit [dict get $past $x]"
                }
            }
            set v [lindex [logic_verdict $cell $c $sim $model [expr {max($to, $ts) + 0.002}] $supply] 0]
            assert {![llength $v]} "limit 2 ps past the worst: [join $v {; }]"
        }
    }
    # A restoring node that recovers slowly (500 fF on the input of the first output's deepest
    # restoring inverter: a pass node where the cell has one) fails by the settle time, at every corner.
    test settle_fails_with_a_slow_restoring_node/$cell {
        set sp [built $cell $cell.pex.spice]
        set out0 [lindex [dict get [utfa_func $cell] outputs] 0]
        set net [lindex [dict get [restoring_inverters [devcount_netlist $sp $cell] [list $out0]] $out0] end 0]
        assert {$net ne ""} "$out0 has no restoring inverter"
        set d [scratch slow/$cell]
        set f [plant_in_subckt $sp $cell "Cslow $net VGND 500f" $d]
        set out [must_fail tclsh [file join $flow simulate.tcl] $cell -spice $f -corner [dict keys [spec corners]] -out $d]
        foreach c [dict keys [spec corners]] {
            set rpt [utfa_read [file join $d sim.$c.rpt]]
            # the output late, or the inverter it drives conducting past the limit: which shows
            # depends on the cell and corner (the ff limit is tt's, on faster devices)
            assert {[string match "logic check $cell at $c: FAIL\n*" $rpt] && [regexp -line "^$c step \\d+ \\(state \\d+\\): (?:outputs settle at|supply current above) " $rpt]} $rpt
        }
    }
    # A supply current that never settles, at every corner: a resistor across the supplies drawing
    # 1.05 x the limit fails for the supply current alone; one drawing 0.4 x the limit passes.
    foreach c [dict keys [spec corners]] {
        test settle_supply_current_just_past_fails/$cell/$c {
            set sp [built $cell $cell.pex.spice]
            set i [expr {[spec tolerances logic_settle_supply_ua] * 1e-6}]
            set vdd [spec corners $c vdd]
            foreach {k verdict} {1.05 fail 0.4 pass} {
                set d [scratch leak-$k/$cell/$c]
                set f [plant_in_subckt $sp $cell "Rleak VPWR VGND [expr {$vdd / ($k * $i)}]" $d]
                if {$verdict eq "fail"} {
                    set out [must_fail tclsh [file join $flow simulate.tcl] $cell -spice $f -corner $c -out $d]
                    set rpt [utfa_read [file join $d sim.$c.rpt]]
                    assert {[string match "logic check $cell at $c: FAIL\n*" $rpt]} $rpt
                    set why [regexp -all -inline -line "^$c (?:step|state) .*$" $rpt]
                    assert {[llength $why] && [llength [lsearch -all -not -regexp $why "^$c step \\d+ \\(state \\d+\\): supply current above "]] == 0} \
                        "want supply-current failures alone: [join $why {; }]"
                } else {
                    must_pass tclsh [file join $flow simulate.tcl] $cell -spice $f -corner $c -out $d
                }
            }
        }
    }

    # Restoring inverters (cells the spec counts): the first output's pull-up moved off VPWR, or of
    # another device type than the spec's pull-up, is no complementary pair on the rails.
    if {[dict exists [spec device_counts] $cell]} {
        foreach {name from to} [list off_rail " VPWR VPB " " VPWR_CUT VPB " \
                                     wrong_type [spec template pull_up_device] sky130_fd_pr__pfet_01v8] {
            test devcount_output_pullup_${name}_fails/$cell {
                set cdl [pullup_changed $cell $from $to [scratch devcount_$name/$cell]]
                set out [must_fail tclsh [file join $flow devcount.tcl] $cell -cdl $cdl]
                assert {[regexp {schematic: FAIL.*is not driven by a complementary pair} $out]} $out
            }
        }
    }

    # The inner node cut: at every corner an output at a wrong level by the settle time.
    test logic_fails_with_the_inner_node_cut/$cell {
        lassign [faulty_mag $cell sim_inner_cut node_cut] d mag
        exec tclsh [file join $flow extract.tcl] $cell -mag $mag -out $d
        set out [must_fail tclsh [file join $flow simulate.tcl] $cell -spice $d/$cell.pex.spice -corner [dict keys [spec corners]] -out $d]
        foreach c [dict keys [spec corners]] {
            set rpt [utfa_read [file join $d sim.$c.rpt]]
            assert {[string match "logic check $cell at $c: FAIL\n*" $rpt] && [regexp -line "^$c state \\d+: \\S+ = \\S+ V at \\S+ ns, model \[01\]$" $rpt]} $rpt
        }
    }

    # Two input pins' labels exchanged (a faults file's input_swap): a netgen mismatch, and the
    # extracted copy gives a wrong output level in the logic check.
    if {![catch {cell_faults $cell} f] && [dict exists $f input_swap]} {
        lassign [dict get $f input_swap] a b
        test lvs_fails_with_two_inputs_swapped/$cell {
            lassign [swapped_mag $cell lvs_swap $a $b] d mag
            set out [must_fail tclsh [file join $flow lvs.tcl] $cell -mag $mag -out $d]
            assert {[string match "LVS $cell: FAIL\n*  netgen: Final result: *" $out]} $out
        }
        test logic_fails_with_two_inputs_swapped/$cell {
            lassign [swapped_mag $cell sim_swap $a $b] d mag
            exec tclsh [file join $flow extract.tcl] $cell -mag $mag -out $d
            set out [must_fail tclsh [file join $flow simulate.tcl] $cell -spice $d/$cell.pex.spice -corner [dict keys [spec corners]] -out $d]
            foreach c [dict keys [spec corners]] {
                set rpt [utfa_read [file join $d sim.$c.rpt]]
                assert {[string match "logic check $cell at $c: FAIL\n*" $rpt] && [regexp -line "^$c state \\d+: \\S+ = \\S+ V at \\S+ ns, model \[01\]$" $rpt]} $rpt
            }
        }
    }
}

# Properties of the jobs, not of a cell: run on the first cell of the list, once.
if {![test_once]} { done_tests }
set cell [lindex [utfa_cells] 0]

test broken_script_names_file_and_line_and_keeps_the_views {
    set d [scratch broken_script]
    set lines [split [utfa_read [file join [utfa_cellsrc $cell] $cell.tcl]] \n]
    set n [lsearch -glob $lines {utfa::rails*}]
    assert {$n >= 0} "no utfa::rails line in $cell.tcl to break"
    set bad [file join $d bad.tcl]
    utfa_write $bad [join [lreplace $lines $n $n {utfa::rails [}] \n]
    foreach ext {gds mag} { file copy [built $cell $cell.$ext] [file join $d $cell.$ext] }
    set out [must_fail tclsh [file join $flow paint.tcl] $cell -src $bad -out $d]
    assert {[string match "*$bad:[expr {$n + 1}]: *" $out]} "no file:line in: $out"
    foreach ext {gds mag} {
        assert {[utfa_read [file join $d $cell.$ext]] eq [utfa_read [built $cell $cell.$ext]]} "$ext lost"
    }
}

# A wrapper for TOOL in DIR/bin, to put first on PATH: it runs the real TOOL, then the shell lines
# AFTER (a crash, a cut report). Returns DIR/bin.
proc tool_wrapper {dir tool after} {
    set real [lindex [auto_execok $tool] 0]
    assert {$real ne ""} "no $tool on PATH"
    set f [utfa_write [file join $dir bin $tool] "#!/bin/sh\n\"$real\" \"\$@\" || exit\n$after\n"]
    file attributes $f -permissions 0755
    return [file join $dir bin]
}

# Extraction and LVS of a layout Magic cannot read (missing, not a GDS, a GDS cut short, a .mag that
# is not one) or of a Magic that crashes after writing its netlists fail with the reason, and leave
# none of the netlists or .ext files of an earlier run in the folder (nor its match report).
proc unreadable_input {cell case d} {
    switch $case {
        missing     { list -gds [file join $d none.gds] }
        not_gds     { list -gds [utfa_write [file join $d text.gds] "not a layout\n"] }
        not_mag     { list -mag [utfa_write [file join $d $cell.mag] "not a layout\n"] }
        cut_gds     {
            set fh [open [built $cell $cell.gds] rb]; set bytes [read $fh]; close $fh
            set fh [open [file join $d cut.gds] wb]
            puts -nonewline $fh [string range $bytes 0 [expr {[string length $bytes] / 2}]]; close $fh
            list -gds [file join $d cut.gds]
        }
        magic_crash { list -gds [built $cell $cell.gds] }
    }
}
foreach {case why wrap} {
        missing     "no layout: "          {}
        not_gds     "Magic could not read" {}
        cut_gds     "Magic could not read" {}
        not_mag     "Magic wrote no GDS"   {}
        magic_crash "magic failed"         {magic {kill -SEGV $$}}} {
    test extraction_and_lvs_fail_with_no_stale_netlist/$case {
        set d [scratch unreadable_$case]
        lassign [unreadable_input $cell $case $d] opt path
        set pre {}
        if {[llength $wrap]} { set pre [list env PATH=[tool_wrapper $d {*}$wrap]:$::env(PATH)] }
        foreach {job line} [list extract "extract $cell: FAIL" lvs "LVS $cell: FAIL"] {
            set o [file join $d $job]
            foreach f [list $cell.lvs.spice $cell.pex.spice extract/$cell.ext {*}[expr {$job eq "lvs" ? "lvs.rpt" : ""}]] {
                file mkdir [file dirname [file join $o $f]]
                file copy [built $cell $f] [file join $o $f]
            }
            set out [must_fail {*}$pre tclsh [file join $flow $job.tcl] $cell $opt $path -out $o]
            assert {[string match "*$line*$why*" $out]} "$job: $out"
            foreach f [list $cell.lvs.spice $cell.pex.spice extract/$cell.ext] {
                assert {![file exists [file join $o $f]]} "$job: $f of the earlier run is left: $out"
            }
            if {$job eq "lvs"} {
                set rpt [utfa_read [file join $o lvs.rpt]]
                assert {[string match "$line\nextraction: *$why*" $rpt]} "lvs.rpt: $rpt"
            }
        }
    }
}

# netgen's report cut before its final result: LVS fails for that reason.
test lvs_fails_on_a_netgen_report_cut_before_its_final_result {
    set d [scratch cut_report]
    set bin [tool_wrapper $d netgen "sed -i '/Final result/,\$d' [file join $d lvs.out]"]
    set out [must_fail env PATH=$bin:$::env(PATH) tclsh [file join $flow lvs.tcl] $cell -out $d]
    assert {[string match "*LVS $cell: FAIL*netgen wrote no final result*" $out]} $out
    set rpt [utfa_read [file join $d lvs.out]]
    assert {[string length $rpt] > 100 && ![string match "*Final result*" $rpt]} "the report was not cut: $rpt"
}

# netgen's JSON cut in half: LVS fails for that reason, although the report says the circuits match.
test lvs_fails_on_a_netgen_json_cut_in_half {
    set d [scratch cut_json]
    set j [file join $d lvs.json]
    set bin [tool_wrapper $d netgen "head -c \$((\$(stat -c %s $j) / 2)) $j > $j.cut && mv $j.cut $j"]
    set out [must_fail env PATH=$bin:$::env(PATH) tclsh [file join $flow lvs.tcl] $cell -out $d]
    assert {[string match "LVS $cell: FAIL\n  netgen's JSON is missing or unreadable ($j)*" $out]} $out
    assert {[lindex [regexp -all -inline {Final result: [^\n]*} [utfa_read [file join $d lvs.out]]] end] eq "Final result: Circuits match uniquely."} \
        "the report does not say the circuits match: the JSON is not what fails it"
}

# netgen's session cut before it lists its net matches (it stops after LVS): LVS fails for that reason.
test lvs_fails_when_netgen_lists_no_net_matches {
    set d [scratch no_net_matches]
    set bin [tool_wrapper $d netgen "sed -i '/^UTFA_NETS_END/d' [file join $d lvs.netgen.log]"]
    set out [must_fail env PATH=$bin:$::env(PATH) tclsh [file join $flow lvs.tcl] $cell -out $d]
    assert {[string match "LVS $cell: FAIL\n  net names: netgen did not report its net matches (*lvs.netgen.log)*" $out]} $out
}

# A CDL copy without its .subckt CELL line, and a layout netlist without one: LVS fails and says so.
test lvs_fails_with_no_subckt_line {
    set d [scratch no_subckt_line]
    set src [file join [utfa_cellsrc $cell] $cell.cdl]
    set lines [split [utfa_read $src] \n]
    set n [lsearch -regexp $lines "(?i)^\\s*\\.subckt\\s+$cell\\s"]
    assert {$n >= 0 && [string index [string trimleft [lindex $lines $n+1]] 0] ne "+"} "no one-line .subckt $cell in $src"
    set cdl [utfa_write [file join $d $cell.cdl] [join [lreplace $lines $n $n] \n]]
    set out [must_fail tclsh [file join $flow lvs.tcl] $cell -cdl $cdl -out $d]
    assert {[string match "*LVS $cell: FAIL*\n  port order: schematic: $cdl has no .subckt $cell line\n*" "$out\n"]} $out
    set layout [utfa_write [file join $d layout.spice] [string map [list ".subckt $cell " ".subckt other "] [utfa_read [built $cell $cell.lvs.spice]]]]
    set why [port_order $cell $src $layout]
    assert {$why eq [list "port order: layout: $layout has no .subckt $cell line"]} $why
}

# The CDL's .subckt line continued on `+` lines (split after each of its first two ports): the same
# ports in the same order, LVS passes.
test lvs_passes_with_the_subckt_line_continued {
    set d [scratch subckt_line_continued]
    set src [file join [utfa_cellsrc $cell] $cell.cdl]
    set text [utfa_read $src]
    assert {[regsub -nocase -line "^(\\s*\\.subckt\\s+$cell\\s+\\S+)\\s+(\\S+)\\s+" $text "\\1\n+ \\2\n+ " cont]} "no .subckt $cell line with two ports in $src"
    set cdl [utfa_write [file join $d $cell.cdl] $cont]
    assert {[subckt_ports $cdl $cell] eq [subckt_ports $src $cell]} "the continued line reads as [subckt_ports $cdl $cell]"
    set out [must_pass tclsh [file join $flow lvs.tcl] $cell -cdl $cdl -out $d]
    assert {[string match "*LVS $cell: Circuits match uniquely*" $out]} $out
}

test unknown_option_is_bad_input {
    foreach job {paint extract lvs simulate lef pinaccess devcount} {
        set rc [catch {exec tclsh [file join $flow $job.tcl] $cell -bogus 1 2>@1} out opts]
        assert {$rc && [lindex [dict get $opts -errorcode] end] == 2} "$job: [string range $out 0 200]"
        assert {[string match "*unknown option -bogus*" $out]} "$job: $out"
    }
}

test transition_walk_covers_every_edge {
    foreach n {1 2 3} {
        set w [transition_walk $n]
        assert {[llength $w] == $n * (1 << $n) + 1} "n=$n: walk of [llength $w] states"
        set seen [dict create]
        foreach a [lrange $w 0 end-1] b [lrange $w 1 end] {
            set x [expr {$a ^ $b}]
            assert {$x && !($x & ($x - 1))} "step $a->$b is not a single-input change"
            dict set seen $a,$b 1
        }
        assert {[dict size $seen] == $n * (1 << $n)} "n=$n: [dict size $seen] transitions"
    }
}

# The device-count rule at its limits, for every rule of the spec and an exact (function-file)
# count: core + 2 x min and core + 2 x max inverters pass; one device or one inverter past either
# end fails, and so does an odd count between them.
test devcount_rule_limits {
    foreach named [dict keys [spec device_counts]] {
        assert {[devcount_rule $named] eq [spec device_counts $named]} "$named does not take the spec's rule"
    }
    foreach rule [list {core 14 inverters {0 0}} {*}[dict values [spec device_counts]]] {
        set core [dict get $rule core]; lassign [dict get $rule inverters] lo hi
        set a [expr {$core + 2 * $lo}]; set b [expr {$core + 2 * $hi}]
        foreach n [list $a $b] { assert {[devcount_verdict $n $rule] eq ""} "$rule: $n devices rejected" }
        set fail [list [expr {$a - 1}] [expr {$a - 2}] [expr {$b + 1}] [expr {$b + 2}]]
        if {$b > $a} { lappend fail [expr {$a + 1}] }
        foreach n $fail { assert {[devcount_verdict $n $rule] ne ""} "$rule: $n devices accepted" }
    }
}

test devcount_bad_input_names_the_file {
    set d [scratch devcount_bad]
    set f [utfa_write [file join $d hier.cdl] ".SUBCKT $cell A\nXI1 A inv\n.ENDS\n"]
    set rc [catch {exec tclsh [file join $flow devcount.tcl] $cell -cdl $f 2>@1} out opts]
    assert {$rc && [lindex [dict get $opts -errorcode] end] == 2 && [string match "*$f:2:*" $out]} $out
    set rc [catch {exec tclsh [file join $flow devcount.tcl] $cell -spice [file join $d none.spice] 2>@1} out opts]
    assert {$rc && [lindex [dict get $opts -errorcode] end] == 2 && [string match "*none.spice*" $out]} $out
}

done_tests
