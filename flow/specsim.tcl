#!/usr/bin/env tclsh
# Gate 9, simulation side: Icarus runs the cell's Verilog model on every input state and every
# single-input transition, and checks the outputs against the cell's function and each output
# change against the delay the Liberty gives (datasheet point, worst over `when`), within 1 ps.
#   tclsh flow/specsim.tcl CELL ?-v PATH? ?-lib PATH? ?-func PATH? ?-dir DIR?
# Exit 0 = pass, 1 = a value or a delay is wrong, 2 = bad input.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] libparse.tcl]
source [file join [file dirname [info script]] specify.tcl]

set ::tol_ns 0.001
set ::settle_ns 10

# All 0/1 states of PINS as dicts, first pin most significant.
proc states {pins} {
    set out {}; set n [llength $pins]
    for {set i 0} {$i < (1 << $n)} {incr i} {
        set s [dict create]
        for {set k 0} {$k < $n} {incr k} { dict set s [lindex $pins $k] [expr {($i >> ($n - 1 - $k)) & 1}] }
        lappend out $s
    }
    return $out
}

proc feval {f values} {
    expr [subst [regsub -all {\m([A-Za-z_][A-Za-z0-9_]*)\M} $f {[dict get $values \1]}]]
}

# Testbench: go to each state, then toggle each input and back; every change is printed.
proc testbench {cell inputs outputs} {
    set t "`timescale 1ns/1ps\nmodule tb;\n"
    append t "    reg [join $inputs ", "];\n    wire [join $outputs ", "];\n"
    set conn {}
    foreach p [concat $inputs $outputs] { lappend conn ".$p\($p\)" }
    append t "    $cell dut ([join $conn ", "]);\n"
    foreach o $outputs { append t "    always @($o) \$display(\"O $o %0.3f %b\", \$realtime, $o);\n" }
    append t "    initial begin\n"
    set first 1
    foreach s [states $inputs] {
        set set {}
        dict for {p v} $s { lappend set "$p = 1'b$v;" }
        append t "        \$display(\"G\"); [join $set " "] #$::settle_ns;\n"
        append t "        \$display(\"V [join $inputs " "] [join $outputs " "] [lrepeat [expr {[llength $inputs] + [llength $outputs]}] %b]\", [join [concat $inputs $outputs] ", "]);\n"
        foreach p $inputs {
            foreach v [list [expr {1 - [dict get $s $p]}] [dict get $s $p]] {
                append t "        $p = 1'b$v; \$display(\"I $p %0.3f $v\", \$realtime); #$::settle_ns;\n"
                append t "        \$display(\"V [join $inputs " "] [join $outputs " "] [lrepeat [expr {[llength $inputs] + [llength $outputs]}] %b]\", [join [concat $inputs $outputs] ", "]);\n"
            }
        }
    }
    append t "        \$finish;\n    end\nendmodule\n"
    return $t
}

# Check the printed events: settled values against the function, and every output change
# after a toggle against the path delay. Returns a list of problems.
proc check_run {text inputs outputs functions delays} {
    set bad {}; set cur [dict create]; set last ""; set seen [dict create]
    set events {}
    foreach line [split $text \n] {
        if {[regexp {^V (.*)$} $line -> rest]} {
            set w [regexp -all -inline {\S+} $rest]
            set n [expr {[llength $inputs] + [llength $outputs]}]
            set names [lrange $w 0 [expr {$n - 1}]]; set vals [lrange $w $n end]
            set st [dict create]
            foreach nm $names v $vals { dict set st $nm $v }
            foreach o $outputs {
                set want [feval [dict get $functions $o] $st]
                if {[dict get $st $o] ne $want} { lappend bad "state [lrange $rest 0 end]: $o is [dict get $st $o], want $want" }
            }
        } elseif {$line eq "G"} {
            set last ""
        } elseif {[regexp {^I (\S+) (\S+) (\S+)$} $line -> p t v]} {
            set last [list $p $t $v]; dict incr seen $p
        } elseif {[regexp {^O (\S+) (\S+) (\S+)$} $line -> o t v]} {
            if {$last eq "" || $v ni {0 1}} continue
            lassign $last p t0
            set edge [expr {$v ? "rise" : "fall"}]
            if {![dict exists $delays [list $p $o] $edge]} { lappend bad "$p -> $o changed but the Liberty has no such arc"; continue }
            set want [dict get $delays [list $p $o] $edge]
            set got [expr {$t - $t0}]
            lappend events [list $p $o $edge $got]
            if {abs($got - $want) > $::tol_ns + 1e-9} {
                lappend bad "$p -> $o $edge at +[format %.3f $got] ns, Liberty says [format %.3f $want] ns"
            }
        }
    }
    foreach p $inputs { if {![dict exists $seen $p]} { lappend bad "input $p never toggled" } }
    if {![llength $events]} { lappend bad "no output change seen" }
    return [list $bad $events]
}

proc specsim_main {argv} {
    set cell [lindex $argv 0]
    if {$cell eq "" || [string match -* $cell]} { utfa_die "usage: specsim.tcl CELL ?-v P? ?-lib P? ?-func P? ?-dir D?" }
    set src [utfa_cellsrc $cell]
    set o [dict create -v [file join $src $cell.v] -lib [file join $::utfa::root lib utfa__[spec corners tt liberty].lib] \
        -func [file join $src $cell.func.tcl] -dir [file join $::utfa::build specsim $cell]]
    foreach {k v} [lrange $argv 1 end] {
        if {![dict exists $o $k]} { utfa_die "unknown option $k" }
        dict set o $k $v
    }
    set cell_func {}
    source [dict get $o -func]
    set cf [dict get $cell_func $cell]
    set inputs [dict get $cf inputs]; set outputs [dict get $cf outputs]
    # delays the Liberty gives, as specify.tcl writes them
    set delays [dict create]
    foreach l [specify_lines [dict get $o -lib] $cell ""] {
        regexp {^\((\S+) => (\S+)\) = \((\S+), (\S+)\);$} $l -> i out r f
        dict set delays [list $i $out] [dict create rise $r fall $f]
    }
    set dir [dict get $o -dir]; file mkdir $dir
    utfa_write [file join $dir tb.v] [testbench $cell $inputs $outputs]
    set vvp [file join $dir tb.vvp]
    if {[catch {exec iverilog -gspecify -o $vvp [file join $dir tb.v] [dict get $o -v] 2>@1} err]} {
        puts "specsim: iverilog failed: $err"; exit 1
    }
    if {[catch {exec vvp -n $vvp 2>@1} text]} { puts "specsim: vvp failed: $text"; exit 1 }
    utfa_write [file join $dir vvp.log] $text
    lassign [check_run $text $inputs $outputs [dict get $cf functions] $delays] bad events
    foreach b [lrange $bad 0 19] { puts "specsim: $b" }
    puts "specsim: $cell: [llength [states $inputs]] states, [llength $events] output changes timed, [llength $bad] problems"
    exit [expr {[llength $bad] ? 1 : 0}]
}

specsim_main $argv
