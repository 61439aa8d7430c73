# Gate: a block netlist equals the behavioural model on random vectors (fixed seed) in Icarus.
# tclsh flow/blocksim.tcl NETLIST ?-verilog PATH? ?-module NAME? ?-cycles N? ?-out DIR?
#   NETLIST: utfa (blocks/utfa_mac4/utfa_mac4.v) or kit (utfa_mac4_kit.v)
# Exit 0 = every checked cycle matches, 1 = a mismatch (printed), 2 = bad input.
source [file join [file dirname [info script]] blocklib.tcl]

set blk [file join $::utfa::root blocks utfa_mac4]
set which [lindex $argv 0]
lassign [blk_netlist $which] v top
set o [blk_opts [dict create -verilog $v -module $top -cycles 2000 \
    -out [file join $::utfa::build block sim_$which]] [lrange $argv 1 end]]
set kit [utfa_kit]
set vdir [file join $kit libs.ref sky130_fd_sc_hd verilog]
set out [dict get $o -out]; file mkdir $out
if {![file exists [dict get $o -verilog]]} { utfa_die "missing netlist" [dict get $o -verilog] }
set seed [spec block seed]
blk_run [file join $out iverilog.log] iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 \
    -DSEED=$seed -DCYCLES=[dict get $o -cycles] -DDUT=[dict get $o -module] -o [file join $out sim.vvp] \
    [file join $blk utfa_mac4_tb.v] [file join $blk utfa_mac4_ref.v] [dict get $o -verilog] \
    {*}[blk_views v] \
    [file join $vdir primitives.v] [file join $vdir sky130_fd_sc_hd.v]
blk_run [file join $out vvp.log] vvp -n [file join $out sim.vvp]
set log [utfa_read [file join $out vvp.log]]
if {![regexp {RESULT (\d+) (\d+)} $log -> n err]} { puts "blocksim: no RESULT line in $out/vvp.log"; exit 1 }
if {$n < [dict get $o -cycles] / 2} { puts "blocksim: only $n cycles checked"; exit 1 }
if {$err} {
    puts "blocksim: $which: $err of $n cycles differ from the model"
    puts [join [lrange [regexp -all -inline {MISMATCH[^\n]*} $log] 0 4] \n]
    exit 1
}
puts "blocksim: $which: $n cycles match the model (seed $seed)"
