# Test helpers. A test file sources this, declares tests with `test`, and ends with `done_tests`.
# Each test prints one line: "PASS name" or "FAIL name: why". There is no skip.
source [file join [file dirname [info script]] .. flow common.tcl]
source [file join $::utfa::root flow simulate.tcl]   ;# the function's evaluator, `expected`

set ::tests_failed 0
set ::tests_file [file rootname [file tail [info script]]]
if {[info exists ::argv0]} { set ::tests_file [file rootname [file tail $::argv0]] }

# A file with a line `# shard: N` runs as N processes side by side (tests/run.tcl), UTFA_SHARD_PART
# "K/N" in each: the K-th runs the tests whose place in the file is K modulo N. A test that
# another depends on is a `test_setup`: it runs in every part, reported by part 0 alone.
set ::test_ordinal -1
proc test_mine {} {
    if {![info exists ::env(UTFA_SHARD_PART)]} { return 1 }
    lassign [split $::env(UTFA_SHARD_PART) /] k n
    expr {[incr ::test_ordinal] % $n == $k}
}
proc test_setup {name body} {
    if {![info exists ::env(UTFA_SHARD_PART)] || [string match 0/* $::env(UTFA_SHARD_PART)]} {
        uplevel 1 [list test_run $name $body]
    } elseif {[catch {uplevel 1 $body} err]} {
        error "setup test $name failed in part $::env(UTFA_SHARD_PART): $err"
    }
}
proc test {name body} {
    if {![test_mine]} return
    uplevel 1 [list test_run $name $body]
}
proc test_run {name body} {
    set t0 [clock milliseconds]
    if {[catch {uplevel 1 $body} err opts]} {
        regsub -all {\s+} $err { } err
        puts "FAIL $::tests_file/$name: [string range $err 0 600]"
        incr ::tests_failed
    } else {
        puts "PASS $::tests_file/$name"
    }
    flush stdout
}

proc done_tests {} { exit [expr {$::tests_failed ? 1 : 0}] }

# The cells this run of a test file covers: every cell of the list, or the one cell of its shard
# (tests/run.tcl runs a file that has a line `# shard: cell` once per cell of the list, side by
# side, with UTFA_SHARD_CELL set; a test's name carries the cell either way).
proc test_cells {} {
    if {![info exists ::env(UTFA_SHARD_CELL)]} { return [utfa_cells] }
    set c $::env(UTFA_SHARD_CELL)
    if {$c ni [utfa_cells]} { error "UTFA_SHARD_CELL $c is not in the cell list" }
    return [list $c]
}

# Whether this run holds the tests that run once per file (a gate's own limits, on the first cell
# of the list): every run but the shards of the other cells.
proc test_once {} {
    expr {![info exists ::env(UTFA_SHARD_CELL)] || $::env(UTFA_SHARD_CELL) eq [lindex [utfa_cells] 0]}
}

# A fresh scratch folder for one test: build/tests/FILE/NAME (FILE.CELL/NAME in a shard)
proc scratch {name} {
    set d [file join $::utfa::build tests $::tests_file[expr {[info exists ::env(UTFA_SHARD_CELL)] ? ".$::env(UTFA_SHARD_CELL)" : ""}][expr {[info exists ::env(UTFA_SHARD_PART)] ? ".p[lindex [split $::env(UTFA_SHARD_PART) /] 0]" : ""}] $name]
    file delete -force $d
    file mkdir $d
    return $d
}

# A scratch copy of the project (build/ and .git left out) made of symbolic links, in which the
# relative paths OWN are the test's own: the folders on the way to each are real folders whose other
# entries are links, an owned folder is a real folder of links (the test replaces what it damages),
# an owned file is left for the test to write. A flow script finds the project from its own folder,
# so a script run from the copy must sit in a real folder (own `flow`) to use the copy's files.
proc project_copy {name own} {
    set d [scratch $name]
    project_link $::utfa::root $d $own {build .git}
    return $d
}
proc project_link {src dst own skip} {
    file mkdir $dst
    foreach e [glob -nocomplain -tails -directory $src * .*] {
        if {$e in {. ..} || $e in $skip} continue
        set sub {}; set mine 0
        foreach o $own {
            set parts [file split $o]
            if {[lindex $parts 0] ne $e} continue
            set mine 1
            if {[llength $parts] > 1} { lappend sub [file join {*}[lrange $parts 1 end]] }
        }
        set s [file join $src $e]
        if {!$mine} { file link -symbolic [file join $dst $e] $s; continue }
        if {[file isdirectory $s]} { project_link $s [file join $dst $e] $sub {} }
    }
}
# Make folder REL of copy D the test's own after the copy was made: a link there becomes a real
# folder of links (a folder already its own stays as it is).
proc project_own {d rel} {
    set p [file join $d $rel]
    if {[catch {file type $p} t]} { file mkdir $p; return }
    if {$t ne "link"} return
    file delete $p
    project_link [file join $::utfa::root $rel] $p {} {}
}

proc assert {cond {msg ""}} {
    if {![uplevel 1 [list expr $cond]]} {
        error [expr {$msg eq "" ? "assertion failed: $cond" : $msg}]
    }
}

# Run SCRIPT (a shell command list); it must exit non-zero. Returns its output.
proc must_fail {args} {
    if {![catch {exec -ignorestderr {*}$args 2>@1} out]} {
        error "expected a failure but it passed: $args\n[string range $out end-400 end]"
    }
    return $out
}

# Run a command; it must exit 0. Returns its output.
proc must_pass {args} {
    if {[catch {exec -ignorestderr {*}$args 2>@1} out]} {
        error "expected a pass but it failed: $args\n[string range $out end-600 end]"
    }
    return $out
}

# Damaged copy of a cell's .mag: load SRC in Magic, erase each {layer x0 y0 x1 y1}, then paint
# each of PAINTS (same form), add each label {name layer x0 y0 x1 y1}, save to DIR/CELL.mag.
# Returns the new path.
proc damage_mag {cell src dir erases {labels {}} {paints {}}} {
    set script "load [list [file rootname $src]]\nunits microns\nsnap internal\n"
    foreach e $erases {
        lassign $e layer x0 y0 x1 y1
        append script "box $x0 $y0 $x1 $y1\nerase $layer\n"
    }
    foreach e $paints {
        lassign $e layer x0 y0 x1 y1
        append script "box $x0 $y0 $x1 $y1\npaint $layer\n"
    }
    foreach l $labels {
        lassign $l name layer x0 y0 x1 y1
        append script "box $x0 $y0 $x1 $y1\nlabel $name FreeSans 0.2 0 0 0 c $layer\n"
    }
    append script "select top cell\nsave [list [file join $dir $cell.mag]]\n"
    utfa_magic $dir damage $script
    set out [file join $dir $cell.mag]
    if {![file exists $out]} { error "damaging $cell failed (log $dir/damage.magic.log)" }
    return $out
}

# Planted-fault sites of CELL from cells/CELL/CELL.faults.tcl: a dict node_cut, only_contact (lists of
# {layer x0 y0 x1 y1} to erase) and output_split (such erases plus one {OUTPUT layer x0 y0 x1 y1}
# label); optional input_swap, two inputs whose pin labels a damaged copy exchanges (they must not
# be symmetric in the function: a swap that changes no output cannot be caught).
proc cell_faults {cell {f ""}} {
    if {$f eq ""} { set f [file join [utfa_cellsrc $cell] $cell.faults.tcl] }
    set v [utfa_celldata $cell faults cell_faults $f]
    if {[catch {dict size $v}]} { error "$f: the entry of $cell is not a dict: $v" }
    set outs [dict get [utfa_func $cell] outputs]
    foreach k {node_cut only_contact output_split} {
        if {![dict exists $v $k] || ![llength [dict get $v $k]]} { error "$f: no $k sites for $cell" }
        foreach r [dict get $v $k] {
            set ok [expr {[llength $r] in {5 6} && [string is double -strict [lindex $r end]]}]
            if {$ok && [llength $r] == 6} { set ok [expr {$k eq "output_split" && [lindex $r 0] in $outs}] }
            if {!$ok} { error "$f: $k: bad site '$r' (want {layer x0 y0 x1 y1}, or {OUTPUT layer x0 y0 x1 y1} in output_split)" }
        }
    }
    if {[llength [lsearch -all -inline -exact [lmap r [dict get $v output_split] {llength $r}] 6]] != 1} {
        error "$f: output_split wants exactly one {OUTPUT layer x0 y0 x1 y1} label"
    }
    if {[dict exists $v input_swap]} { check_input_swap $f [utfa_func $cell] [dict get $v input_swap] }
    return $v
}

# An input_swap entry PAIR of faults file F: two distinct inputs of the function FUNC that are not
# symmetric in it (exchanging their values changes an output in some state).
proc check_input_swap {f func pair} {
    set ins [dict get $func inputs]
    lassign $pair a b
    if {[llength $pair] != 2 || $a eq $b || $a ni $ins || $b ni $ins} {
        error "$f: input_swap wants two distinct inputs of the function ($ins), not '$pair'"
    }
    set n [llength $ins]
    set ia [expr {$n - 1 - [lsearch -exact $ins $a]}]; set ib [expr {$n - 1 - [lsearch -exact $ins $b]}]
    for {set s 0} {$s < (1 << $n)} {incr s} {
        set t [expr {($s & ~((1 << $ia) | (1 << $ib))) | ((($s >> $ia) & 1) << $ib) | ((($s >> $ib) & 1) << $ia)}]
        if {[expected $func $s] ne [expected $func $t]} return
    }
    error "$f: input_swap: $a and $b are symmetric in the function (the swap changes no output)"
}

# The labels of a .mag file: {name layer x0 y0 x1 y1} per flabel / rlabel line.
proc mag_labels {mag} {
    set out {}
    foreach line [split [utfa_read $mag] \n] {
        if {[regexp {^[fr]label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> layer x0 y0 x1 y1 name]} {
            lappend out [list $name $layer $x0 $y0 $x1 $y1]
        }
    }
    return $out
}

# A copy of CELL's .mag SRC in DIR with the label texts A and B exchanged: each name (and so its
# port) moves to the other's shape, the port indices stay with the shapes. Returns the new path.
proc swap_labels {cell src dir a b} {
    set lines [lmap line [split [utfa_read $src] \n] {
        if {[regexp {^([fr]label .* )(\S+)$} $line -> head name] && $name in [list $a $b]} {
            set line $head[expr {$name eq $a ? $b : $a}]
        }
        set line
    }]
    return [utfa_write [file join $dir $cell.mag] [join $lines \n]]
}

# The sites of a fault split into Magic erases {layer x0 y0 x1 y1} and labels {name layer x0 y0 x1 y1}.
proc fault_edits {sites} {
    list [lmap r $sites { if {[llength $r] == 5} { set r } else continue }] \
         [lmap r $sites { if {[llength $r] == 6} { set r } else continue }]
}

proc built {cell file} {
    set f [file join $::utfa::build cells $cell $file]
    if {![file exists $f]} { error "missing build output $f: run make first" }
    return $f
}

# A copy of netlist FILE in DIR with LINE added to .subckt CELL (before its .ends).
proc plant_in_subckt {file cell line dir} {
    set text [utfa_read $file]
    set a [string first "\n.subckt $cell " [string tolower "\n$text"]]
    set e [string first "\n.ends" [string tolower "\n$text"] $a]
    assert {$a >= 0 && $e > $a} "no .subckt $cell ... .ends in $file"
    set e [expr {$e - 1}]   ;# the newline before .ends, in TEXT
    return [utfa_write [file join $dir [file tail $file]] [string replace $text $e $e "\n$line\n"]]
}
