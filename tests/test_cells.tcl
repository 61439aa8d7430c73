# Gates 4 and 5 on every cell of the list: LVS against the hand CDL, the device count, and the
# extracted cell's logic check against the Verilog model; each with damaged copies that must fail,
# at the sites of the cell's cells/CELL/CELL.faults.tcl.
# shard: cell (tests/run.tcl runs this file once per cell of the list, side by side)
source [file join [file dirname [info script]] lib.tcl]
source [file join $::utfa::root flow devcount.tcl]
source [file join $::utfa::root flow lvs.tcl]   ;# lvs_verdict, subckt_ports, port_order
set flow [file join $::utfa::root flow]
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
        assert {[string match "*LVS $cell: FAIL*netgen: Final result: *" $out]} $out
    }

    test lvs_rejects_two_labels_of_one_signal/$cell {
        # An output's li1 cut in two and both pieces labelled: netgen alone would call it a match.
        lassign [faulty_mag $cell two_labels output_split] d mag
        set out [must_fail tclsh [file join $flow lvs.tcl] $cell -mag $mag -out $d]
        assert {[string match "*labelled more than once*" $out]} $out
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

    # Settling: the limit moved 2 ps under the cell's worst output settle and under its worst
    # supply settle fails, each for its own reason; 2 ps over the worst of both passes.
    test settle_limit_just_past_the_cell_fails/$cell {
        # the make run's walk (build/cells/CELL/sim/tt), judged again with the limits moved
        set rpt [utfa_read [built $cell sim.tt.rpt]]
        assert {[regexp {worst output settle (\S+) ns, worst supply settle (\S+) ns} $rpt -> to ts]} $rpt
        lassign [read_run $cell tt [file dirname [built $cell sim.tt.rpt]] [scratch settle/$cell]] sim model
        set supply [spec tolerances logic_settle_supply_ua]
        foreach {lim why} [list [expr {$to - 0.002}] "outputs settle at" [expr {$ts - 0.002}] "supply current above"] {
            set v [lindex [logic_verdict $cell tt $sim $model $lim $supply] 0]
            assert {[string match "*$why*" $v]} "limit $lim ns: [join $v {; }]"
        }
        set v [lindex [logic_verdict $cell tt $sim $model [expr {max($to, $ts) + 0.002}] $supply] 0]
        assert {![llength $v]} "limit 2 ps past the worst: [join $v {; }]"
    }
    # A restoring node that recovers slowly (200 fF on the input of the first output's deepest
    # restoring inverter: a pass node where the cell has one) fails by the settle time.
    test settle_fails_with_a_slow_restoring_node/$cell {
        set sp [built $cell $cell.pex.spice]
        set out0 [lindex [dict get [utfa_func $cell] outputs] 0]
        set net [lindex [dict get [restoring_inverters [devcount_netlist $sp $cell] [list $out0]] $out0] end 0]
        assert {$net ne ""} "$out0 has no restoring inverter"
        set d [scratch slow/$cell]
        set f [plant_in_subckt $sp $cell "Cslow $net VGND 200f" $d]
        set out [must_fail tclsh [file join $flow simulate.tcl] $cell -spice $f -corner tt -out $d]
        assert {[string match "*outputs settle at*" $out]} $out
    }
    # A supply current that never settles: a resistor across the supplies drawing 1.05 x the limit
    # fails; one drawing 0.4 x the limit passes.
    test settle_supply_current_just_past_fails/$cell {
        set sp [built $cell $cell.pex.spice]
        set i [expr {[spec tolerances logic_settle_supply_ua] * 1e-6}]
        set vdd [spec corners tt vdd]
        foreach {k verdict} {1.05 fail 0.4 pass} {
            set d [scratch leak-$k/$cell]
            set f [plant_in_subckt $sp $cell "Rleak VPWR VGND [expr {$vdd / ($k * $i)}]" $d]
            if {$verdict eq "fail"} {
                set out [must_fail tclsh [file join $flow simulate.tcl] $cell -spice $f -corner tt -out $d]
                assert {[string match "*supply current above*" $out]} $out
            } else {
                must_pass tclsh [file join $flow simulate.tcl] $cell -spice $f -corner tt -out $d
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

    test logic_fails_with_the_inner_node_cut/$cell {
        lassign [faulty_mag $cell sim_inner_cut node_cut] d mag
        exec tclsh [file join $flow extract.tcl] $cell -mag $mag -out $d
        set out [must_fail tclsh [file join $flow simulate.tcl] $cell -spice $d/$cell.pex.spice -corner tt -out $d]
        assert {[string match "*FAIL*" $out]}
    }

    # Two input pins' labels exchanged (a faults file's input_swap): a netgen mismatch, and the
    # extracted copy gives a wrong output level in the logic check.
    if {![catch {cell_faults $cell} f] && [dict exists $f input_swap]} {
        lassign [dict get $f input_swap] a b
        test lvs_fails_with_two_inputs_swapped/$cell {
            lassign [swapped_mag $cell lvs_swap $a $b] d mag
            set out [must_fail tclsh [file join $flow lvs.tcl] $cell -mag $mag -out $d]
            assert {[string match "*netgen:*" $out]} $out
        }
        test logic_fails_with_two_inputs_swapped/$cell {
            lassign [swapped_mag $cell sim_swap $a $b] d mag
            exec tclsh [file join $flow extract.tcl] $cell -mag $mag -out $d
            set out [must_fail tclsh [file join $flow simulate.tcl] $cell -spice $d/$cell.pex.spice -corner tt -out $d]
            assert {[regexp {tt state \d+: \S+ = \S+ V at} $out]} $out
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
    set bin [tool_wrapper $d netgen {sed -i '/Final result/,$d' "$6"}]
    set out [must_fail env PATH=$bin:$::env(PATH) tclsh [file join $flow lvs.tcl] $cell -out $d]
    assert {[string match "*LVS $cell: FAIL*netgen wrote no final result*" $out]} $out
    set rpt [utfa_read [file join $d lvs.out]]
    assert {[string length $rpt] > 100 && ![string match "*Final result*" $rpt]} "the report was not cut: $rpt"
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
