# Job: place and route the block (spec `block name`) with a plain OpenROAD Tcl flow.
#   tclsh flow/route.tcl NETLIST UTIL ?-verilog P? ?-site LEF? ?-lef LEF? ?-lib LIB? ?-sdc F?
#                        ?-out DIR? ?-threads N? ?-aspect R? ?-density D? ?-sweep 0|1?
# NETLIST = utfa | kit, UTIL = a percentage from spec `block utilisations`. Outputs in
# build/block/<NETLIST>_<UTIL>/: placed.def, final.{def,odb,v}, route.log, drt.rpt-<i>.rpt (the
# violations after DRT iteration i), route.rec (a Tcl dict of the figures, with the violations
# after iteration 1 and those at adder pins, flow/drtpins.tcl, and the wall seconds). Exit 0 =
# routed with 0 DRT violations, every pin accessed, row audit passed; 1 = one of these failed
# (printed); 2 = bad input.
# -sweep 1 (make bench only) takes any whole UTIL from 1 to 99 and writes under
# build/block/sweep/<NETLIST>_<UTIL>/.
# Run by tclsh, this file resolves inputs and starts openroad on itself (env UTFA_ROUTE_CFG).
# Sourced (by the tests), it defines route_opts (the options) and route_gate (the verdict on a log).
# Utfa inputs: the committed tech/utfa_dh.lef, cells/CELL/CELL.lef of every cell (-lef takes a
# list) and lib/ (tt).
set here [file dirname [file normalize [info script]]]
source [file join $here blocklib.tcl]
source [file join $here rowaudit.tcl]
source [file join $here drtpins.tcl]

# ---------------------------------------------------------------- openroad side
proc or_flow {cfg} {
    dict with cfg {}
    set u [expr {$util / 100.0}]
    foreach l $lefs { read_lef $l }
    foreach l $libs { read_liberty $l }
    read_verilog $verilog
    link_design $top
    read_sdc $sdc
    or_floorplan $util $aspect
    make_tracks
    or_taps
    or_pdn
    # gpl density: at 80 % the taps and the double-height rows leave little slack; below 0.99
    # the legaliser cannot fit the 19-site fa_1 cells between taps (DPL-0036)
    global_placement -density [expr {$density ne "" ? $density : min(0.99, $u + 0.2)}] -skip_io
    place_pins -hor_layers met3 -ver_layers met2
    detailed_placement
    check_placement -verbose
    write_def [file join $out placed.def]
    set faults [expr {$audit ? [rowaudit [file join $out placed.def]] : {}}]
    lassign [spec block routing_layers] lo hi
    set_routing_layers -signal $lo-$hi
    global_route -allow_congestion -verbose -congestion_report_file [file join $out grt_congestion.rpt]
    repair_antennas sky130_fd_sc_hd__diode_2 -iterations 3
    detailed_placement
    check_placement
    file delete {*}[glob -nocomplain [file join $out drt.rpt*]]
    detailed_route -or_seed $seed \
        -output_drc [file join $out drt.rpt] -drc_report_iter_step 1 -verbose 1
    # the report of iteration 1 exists once that iteration ran (empty when it left no violation);
    # none when routing stopped clean after iteration 0 (route_gate holds the log to that)
    set rpt1 [file join $out drt.rpt-1.rpt]
    lassign [expr {[file exists $rpt1] ? [drtpins $rpt1 $adders] : {none none}}] n hit
    puts "UTFA drt_iter1 $n"
    puts "UTFA drt_iter1_adder $hit"
    # placed utilisation: every instance (taps and diodes included) over the core, before fill
    set a 0.0
    foreach i [[ord::get_db_block] getInsts] {
        set a [expr {$a + [[$i getMaster] getWidth] * double([[$i getMaster] getHeight])}]
    }
    set c [[ord::get_db_block] getCoreArea]
    puts "UTFA placed_util [format %.3f [expr {$a / ([$c dx] * double([$c dy]))}]]"
    filler_placement {sky130_fd_sc_hd__fill_*}
    global_connect
    check_antennas
    set core [[ord::get_db_block] getCoreArea]
    set die [[ord::get_db_block] getDieArea]
    set dbu [[ord::get_db_block] getDbUnitsPerMicron]
    puts "UTFA core_area [expr {[$core dx] * [$core dy] / double($dbu * $dbu)}]"
    puts "UTFA die [expr {[$die dx] / double($dbu)}] [expr {[$die dy] / double($dbu)}]"
    puts "UTFA instances [llength [[ord::get_db_block] getInsts]]"
    write_def [file join $out final.def]
    if {$audit} {
        # again after antenna repair re-legalised the placement
        lappend faults {*}[rowaudit [file join $out final.def]]
        puts "UTFA rowaudit [llength $faults]"
        foreach l $faults { puts "UTFA rowfault $l" }
    }
    write_db [file join $out final.odb]
    write_verilog -include_pwr_gnd [file join $out final.v]
    # LVS reference: without the device-less physical cells (fill, tap)
    set phys {}
    foreach i [[ord::get_db_block] getInsts] {
        set m [[$i getMaster] getName]
        if {[regexp {__(fill|tapvpwrvgnd|decap)_} $m]} { lappend phys $m }
    }
    write_verilog -include_pwr_gnd -remove_cells [lsort -unique $phys] [file join $out lvs.v]
}

# Core of instance area / UTIL %, height / width near ASPECT, rounded up to whole row pairs and
# sites, so the utilisation is at most UTIL (initialize_floorplan -utilization rounds the core
# down, by up to a row pair: 4 % too dense at 80 %, and by a varying amount from one UTIL to the
# next). Margins on the row and site grid around it.
proc or_floorplan {util aspect} {
    set b [ord::get_db_block]; set dbu [$b getDbUnitsPerMicron]
    set a 0
    foreach i [$b getInsts] { incr a [expr {[[$i getMaster] getWidth] * wide([[$i getMaster] getHeight])}] }
    set a [expr {$a * 100.0 / $util}]
    set pair [expr {round(2 * [spec template row_height] * $dbu)}]; set site [expr {round([spec template site_width] * $dbu)}]
    set h [expr {$pair * entier(ceil(sqrt($a * $aspect) / $pair))}]
    set w [expr {$site * entier(ceil($a / $h / $site))}]
    set my $pair; set mx [expr {10 * $site}]
    initialize_floorplan -site [spec block site] -additional_sites [spec block additional_sites] \
        -die_area [lmap v [list 0 0 [expr {$w + 2 * $mx}] [expr {$h + 2 * $my}]] { expr {$v / double($dbu)} }] \
        -core_area [lmap v [list $mx $my [expr {$mx + $w}] [expr {$my + $h}]] { expr {$v / double($dbu)} }]
}

# Taps. tapcell -distance D (13.8 um on the site grid) staggers them: a row gets one every 2D,
# the next row is offset by D, so each well (the nwell of a row pair, the p-strip across a VGND
# rail), shared by two rows, has one every D; measured in the DEF, an inner FS row holds a single
# tap 27.6 um from the core edge: wells are tapped, not rows alone. A double-height cell sees
# both rows' taps, a tap every D (gaps of 29 sites), and a 20-site compressor fragments them.
# Re-laid: columns C = the fewest of tapcell's x positions leaving no core x farther than D from
# one (spacing <= 2D); inner rows take every other column, alternating row by row, so each well
# keeps a tap of its own every 2D, no point farther than D from one (tapcell's own worst case at
# the row ends; LU.2/LU.3 want < 15 um: Magic drc(full) of the merged GDS 0 at utfa 65/80/92 %,
# kit 65/80/90 %; one inner tap swapped for fill_1 gives 165 LU.2/LU.3 errors), and a row pair
# sees a tap every 2D. The core's bottom and top rows keep tapcell's taps (their outer well has
# no other). Bench (highest clean utfa/kit): tapcell 88/88 %; both rows of each pair on C (every
# row tapped alone) 90/88; this 92/90 (utfa 94 % and kit 92 %: DPL-0036). Placement alone over
# gpl density 0.97..1.0 x 3 heap layouts: utfa 92 % legal 6/21 -> 18/21, kit 90 % 9/21 -> 21/21.
# At 92/90 % every cell finds its place by the first search (no rip-up): rerun DEFs identical.
proc or_taps {} {
    tapcell -distance [spec block tap_distance] -tapcell_master [spec block tap_cell]
    set b [ord::get_db_block]
    set master [[ord::get_db] findMaster [spec block tap_cell]]
    set rows {}
    foreach r [$b getRows] { if {[[$r getSite] getName] eq [spec block site]} { dict set rows [lindex [$r getOrigin] 1] $r } }
    set ys [lsort -integer [dict keys $rows]]
    set taps {}
    foreach i [$b getInsts] { if {[$i getMaster] eq $master} { dict lappend taps [lindex [$i getLocation] 1] $i } }
    set u [lsort -integer -unique [lmap i [concat {*}[dict values $taps]] { lindex [$i getLocation] 0 }]]
    set d [tcl::mathfunc::min {*}[lmap a [lrange $u 0 end-1] c [lrange $u 1 end] { expr {$c - $a} }]]
    set core [$b getCoreArea]
    set c {}; set reach [$core xMin]
    while {$reach < [$core xMax]} {
        set best ""
        foreach x $u { if {$x <= $reach + $d} { set best $x } }
        if {$best eq "" || $best < $reach - $d || ($c ne "" && $best == [lindex $c end])} { error "taps: no column within $d of x $reach" }
        lappend c $best; set reach [expr {$best + $d}]
    }
    # even rows (the pairs' bottoms) columns 0, 2, ...; odd rows 1, 3, ... (all of them if one)
    set half [list [lmap x $c { expr {[incr j0] % 2 ? $x : [continue]} }] [lmap x $c { expr {[incr j1] % 2 ? [continue] : $x} }]]
    if {[llength $c] < 2} { set half [list $c $c] }
    set n 0
    foreach y [lrange $ys 1 end-1] {
        set k [lsearch $ys $y]
        if {[dict exists $taps $y]} { foreach i [dict get $taps $y] { odb::dbInst_destroy $i } }
        foreach x [lindex $half [expr {$k % 2}]] {
            set i [odb::dbInst_create $b $master TAP_ROW_${k}_[incr n]]
            $i setSourceType DIST
            $i setOrient [[dict get $rows $y] getOrient]
            $i setLocation $x $y
            $i setPlacementStatus FIRM
        }
    }
    puts "UTFA tap_columns [lmap x $c { expr {$x / double([$b getDbUnitsPerMicron])} }]"
}

# Power grid in the kit's style (own script): met1 rails on every row, met4 straps, pins on met4.
proc or_pdn {} {
    add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
    add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
    add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
    add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
    global_connect
    set_voltage_domain -name CORE -power VPWR -ground VGND
    define_pdn_grid -name grid -voltage_domains CORE -pins met4
    add_pdn_stripe -grid grid -layer met1 -width [spec template rail_width] -followpins
    add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 13.6 -offset 6.8
    add_pdn_connect -grid grid -layers {met1 met4}
    pdngen
}

if {[info commands initialize_floorplan] ne ""} {
    or_flow [utfa_read $::env(UTFA_ROUTE_CFG)]
    exit 0
}

# ---------------------------------------------------------------- tclsh side
# Figures from the openroad log.
proc route_figures {log} {
    set r [dict create]
    set v [regexp -all -inline {\[INFO DRT-0199\]\s+Number of violations = (\d+)} $log]
    dict set r drt_violations [expr {[llength $v] ? [lindex $v end] : "none"}]
    set n [regexp -all -inline {#stdCellPinNoAp\s*=\s*(\d+)} $log]
    set sum 0; foreach {- k} $n { incr sum $k }
    dict set r pin_noap [expr {[llength $n] ? $sum : "none"}]
    dict set r drt0073 [regexp -all {DRT-0073} $log]
    set a [regexp -all -inline {ANT-0002\] Found (\d+) net violations} $log]
    dict set r antenna_nets [expr {[llength $a] ? [lindex $a end] : "none"}]
    # GRT-0096 table: the Total line's last column is the overflow
    set ov none
    if {[regexp {GRT-0096.*?\nTotal\s+(\d[^\n]*)\n} $log -> tot]} { set ov [lindex $tot end] }
    dict set r grt_overflow $ov
    # iterations run, the 0th (initial route) included
    dict set r drt_iterations [regexp -all {DRT-0195\] Start \d+\S* [^\n]*iteration} $log]
    foreach k {core_area placed_util instances rowaudit drt_iter1 drt_iter1_adder} {
        dict set r $k [expr {[regexp "UTFA $k (\\S+)" $log -> x] ? $x : "none"}]
    }
    regexp {UTFA die (\S+) (\S+)} $log -> w h
    if {[info exists w]} { dict set r die "$w $h" }
    dict set r rowfaults [regexp -all -inline -line {UTFA rowfault .*$} $log]
    return $r
}

# The gate's verdict on LOG, openroad's log of or_flow for NETLIST at UTIL: its figures with RUN (a
# dict: rc and err, openroad's exit; wall_s; inputs) go to OUT/route.rec; returns {ok text}, ok 1 for
# a pass, text "route NETLIST UTIL: pass (...)" or "route NETLIST UTIL: FAIL" and one reason a line.
# The route below calls it on the log it just wrote; tests source this file and call it on damaged
# copies of a routed log.
proc route_gate {which util log out run} {
    if {![file exists $log]} { error "route_gate: missing log $log" }
    set r [route_figures [utfa_read $log]]
    dict set r wall_s [dict get $run wall_s]
    dict set r inputs [dict get $run inputs]
    utfa_write [file join $out route.rec] $r
    set bad {}
    if {[dict get $run rc]} { lappend bad "openroad failed: [string range [dict get $run err] 0 300]" }
    if {[dict get $r drt_violations] ne "0"} { lappend bad "detailed-route violations: [dict get $r drt_violations]" }
    if {[dict get $r pin_noap] ne "0" || [dict get $r drt0073]} { lappend bad "pin access: #stdCellPinNoAp [dict get $r pin_noap], DRT-0073 x[dict get $r drt0073]" }
    if {[dict get $r antenna_nets] ne "0"} { lappend bad "antenna violations after repair: [dict get $r antenna_nets] nets" }
    # detailed_route writes the report of every iteration it runs (empty when clean): once iteration
    # 1 ran, its figures must have been read (or_flow prints none for a missing report)
    foreach k {drt_iter1 drt_iter1_adder} {
        if {[dict get $r drt_iterations] >= 2 && ![string is integer -strict [dict get $r $k]]} {
            lappend bad "iteration 1 ran but its report was not read: $k [dict get $r $k]"
        }
    }
    if {$which eq "utfa" && [dict get $r rowaudit] ne "0"} { lappend bad "row audit: [dict get $r rowaudit] [join [dict get $r rowfaults] {; }]" }
    if {[llength $bad]} { return [list 0 "route $which $util: FAIL\n[join $bad \n]"] }
    list 1 "route $which $util: pass ([dict get $r drt_violations] violations, overflow [dict get $r grt_overflow], core [dict get $r core_area] um2)"
}

# NETLIST UTIL ?-key value ...? resolved over the defaults: {NETLIST UTIL TOP OPTIONS}; bad input exits 2.
proc route_opts {argv} {
    set which [lindex $argv 0]; set util [lindex $argv 1]
    lassign [blk_netlist $which] vdef top
    set tt [lindex [spec block signoff_corners] 0]
    # Core aspect (height / width), the same for both netlists: a square core at 80 % left one
    # 10-site utfa_fa_mirror_1 without a legal place (DPL-0036); at 0.7, 0.85 and 1.5 the legaliser
    # needs rip-up and replace, which does not repeat run to run (one failure seen); at 1.2 every
    # cell of both netlists finds its place by the first search at both densities.
    set o [blk_opts [dict create -verilog $vdef -out "" -threads 2 -aspect 1.2 -density "" -sweep 0 \
        -site [file join $::utfa::root tech utfa_dh.lef] \
        -lef [blk_views lef] \
        -lib [file join $::utfa::root lib utfa__[spec corners $tt liberty].lib] \
        -sdc [blk_sdc]] [lrange $argv 2 end]]
    set sweep [dict get $o -sweep]
    if {$sweep ni {0 1}} { utfa_die "-sweep takes 0 or 1, not '$sweep'" }
    if {$sweep ? !([string is integer -strict $util] && $util >= 1 && $util <= 99) : $util ni [spec block utilisations]} {
        utfa_die "UTIL must be [expr {$sweep ? "a whole percentage from 1 to 99" : "one of [spec block utilisations]"}], not '$util'"
    }
    dict set o -out [utfa_opt $o -out [blk_dir $which $util $sweep]]
    foreach k {-verilog -site -lef -lib} { foreach f [dict get $o $k] { if {![file exists $f]} { utfa_die "missing input" $f } } }
    list $which $util $top $o
}

if {[info exists ::argv0] && [file tail $::argv0] eq "route.tcl"} {
    lassign [route_opts $argv] which util top o
    set sc [file join [utfa_kit] libs.ref sky130_fd_sc_hd]
    set tt [lindex [spec block signoff_corners] 0]
    if {![file exists [dict get $o -sdc]]} { file mkdir [file join $::utfa::build block]; blk_run [file join $::utfa::build block sdc.log] tclsh [file join $here sdc.tcl] write -out [dict get $o -sdc] }
    set out [dict get $o -out]; file mkdir $out
    set cfg [dict create util $util aspect [dict get $o -aspect] density [dict get $o -density] \
        top $top out $out seed [spec block seed] audit [expr {$which eq "utfa"}] adders [blk_adders] \
        verilog [dict get $o -verilog] sdc [dict get $o -sdc] \
        lefs [list [file join $sc techlef sky130_fd_sc_hd__nom.tlef] [file join $sc lef sky130_fd_sc_hd.lef] \
                  [dict get $o -site] {*}[dict get $o -lef]] \
        libs [list [file join $sc lib [spec corners $tt kit_liberty].lib] [dict get $o -lib]]]
    utfa_write [file join $out route.cfg] $cfg
    set ::env(UTFA_ROUTE_CFG) [file join $out route.cfg]
    set log [file join $out route.log]
    set t0 [clock milliseconds]
    set rc [catch {blk_run $log openroad -no_init -exit -threads [dict get $o -threads] [file join $here route.tcl]} err]
    set run [dict create rc $rc err $err wall_s [blk_since $t0] inputs [dict create site [dict get $o -site] \
        lef [dict get $o -lef] lib [dict get $o -lib] aspect [dict get $o -aspect] verilog [dict get $o -verilog]]]
    lassign [route_gate $which $util $log $out $run] ok text
    puts $text
    exit [expr {!$ok}]
}
