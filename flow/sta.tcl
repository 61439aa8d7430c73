# Job: parasitics (OpenRCX, per-corner rules) and OpenSTA slack of a routed block.
#   tclsh flow/sta.tcl NETLIST UTIL ?-odb F? ?-sdc F? ?-libdir DIR? ?-out DIR? ?-activity A?
# Per sign-off corner c (spec block signoff_corners): Liberty = kit spec(corners c kit_liberty)
# + Utfa lib/utfa__<liberty>.lib; RC rules =
# rules.openrcx.sky130A.<spec block corner_rc c>.calibre. Writes <c>.spef, sta.log and sta.rec
# (a Tcl dict: sdc, and per corner rc, rules, Liberty files, setup/hold slack and per limit check
# the pin of least slack; the limit violations over the corners; total power at the first corner),
# which tests/test_sdc.tcl compares with the spec. A limit (max transition, capacitance, fanout: the
# SDC's from the spec, or a tighter one of a Liberty pin) is judged in every corner on its own.
# Power: OpenSTA report_power with the SDC's clock and every data input at activity A
# (set_power_activity -input -activity A: transitions per clock period; default 0.2).
# Every instance must have a Liberty cell: a master without one (a cell not characterized yet)
# fails, never timed as a black box.
# Exit 0 = figures written and no setup/hold/limit violation; 1 = a violation; 2 = bad input.
set here [file dirname [file normalize [info script]]]
source [file join $here blocklib.tcl]

proc or_sta {cfg} {
    dict with cfg {}
    define_corners {*}[dict keys $corners]
    dict for {c r} $corners {
        read_liberty -corner $c [dict get $r kit_liberty]
        read_liberty -corner $c [dict get $r utfa_liberty]
    }
    read_db $odb
    # masters with a signal pin (fill and tap cells have none) need a Liberty cell
    foreach m [lsort -unique [lmap i [[ord::get_db_block] getInsts] { [$i getMaster] getName }]] {
        set sig [lmap t [[[ord::get_db] findMaster $m] getMTerms] { expr {[$t getSigType] in {POWER GROUND} ? [continue] : 1} }]
        if {[llength $sig] && [sta::find_liberty_cell $m] in {NULL ""}} { puts "UTFA nolib $m" }
    }
    read_sdc $sdc
    # routed clock net (no CTS in a 10-flop block): its extracted RC counts, not an ideal clock
    set_propagated_clock [all_clocks]
    set k 0
    dict for {c r} $corners {
        define_process_corner -ext_model_index 0 $c
        extract_parasitics -ext_model_file [dict get $r rcx_rules]
        write_spef [file join $out $c.spef]
        read_spef -corner $c [file join $out $c.spef]
    }
    dict for {c r} $corners {
        # the worst path per check; the figures are read from the "slack" line after each marker
        puts "UTFA setup $c"
        report_checks -scenes $c -path_delay max -format full_clock_expanded -digits 4
        puts "UTFA hold $c"
        report_checks -scenes $c -path_delay min -format full_clock_expanded -digits 4
    }
    set pc [lindex [dict keys $corners] 0]
    set_power_activity -input -activity $activity
    puts "UTFA power $pc"
    report_power -scene $pc -digits 6
    # per corner, the pin of least slack of each limit check (its limit, value and slack, MET or
    # VIOLATED); then every violator and the violation counts over the corners
    dict for {c r} $corners {
        puts "UTFA limits $c"
        report_check_types -scenes $c -max_slew -max_capacitance -max_fanout -digits 4
    }
    puts "UTFA limits end"
    report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4
    puts "UTFA limit_counts [sta::max_slew_violation_count] [sta::max_capacitance_violation_count] [sta::max_fanout_violation_count]"
}

if {[info commands read_spef] ne "" && [info exists ::env(UTFA_STA_CFG)]} {
    or_sta [utfa_read $::env(UTFA_STA_CFG)]
    exit 0
}

set which [lindex $argv 0]; set util [lindex $argv 1]
blk_netlist $which
if {$util ni [spec block utilisations]} { utfa_die "UTIL must be one of [spec block utilisations], not '$util'" }
set kit [utfa_kit]
set sc [file join $kit libs.ref sky130_fd_sc_hd]
set dir [blk_dir $which $util]
set o [blk_opts [dict create -odb [file join $dir final.odb] -sdc [blk_sdc] \
    -libdir "" -out $dir -activity 0.2] [lrange $argv 2 end]]
if {![string is double -strict [dict get $o -activity]]} { utfa_die "-activity wants a number" }
foreach k {-odb -sdc} { if {![file exists [dict get $o $k]]} { utfa_die "missing input" [dict get $o $k] } }
set corners [dict create]
foreach c [spec block signoff_corners] {
    set lib utfa__[spec corners $c liberty].lib
    set ul [file join [utfa_opt $o -libdir [file join $::utfa::root lib]] $lib]
    set rc [spec block corner_rc $c]
    dict set corners $c [dict create rc $rc \
        rcx_rules [file join $kit libs.tech openlane rules.openrcx.sky130A.$rc.calibre] \
        kit_liberty [file join $sc lib [spec corners $c kit_liberty].lib] utfa_liberty $ul]
    foreach f [list [dict get $corners $c rcx_rules] [dict get $corners $c kit_liberty] $ul] {
        if {![file exists $f]} { utfa_die "missing input for corner $c" $f }
    }
}
set out [dict get $o -out]; file mkdir $out
set cfg [dict create odb [dict get $o -odb] sdc [dict get $o -sdc] out $out corners $corners \
    activity [dict get $o -activity]]
utfa_write [file join $out sta.cfg] $cfg
set ::env(UTFA_STA_CFG) [file join $out sta.cfg]
set log [file join $out sta.log]
set t0 [clock milliseconds]
set rc [catch {blk_run $log openroad -no_init -exit -threads 1 [file join $here sta.tcl]} err]
set text [utfa_read $log]
set rec [dict create sdc [dict get $o -sdc] odb [dict get $o -odb] corners $corners \
    wall_s [blk_since $t0]]
set bad {}
if {$rc} { lappend bad "openroad failed: [string range $err 0 400]" }
# with a master untimed (no Liberty cell) the slacks and the power are not the block's: none
set nolib [lmap {- m} [regexp -all -inline -line {^UTFA nolib (\S+)} $text] { set m }]
dict set rec nolib $nolib
if {[llength $nolib]} { lappend bad "no Liberty cell for [join $nolib {, }]" }
# the Total row of report_power: internal, switching, leakage, total (W)
set pw none
if {![llength $nolib] && [regexp {UTFA power \S+\n.*?\nTotal\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $text -> - - - tot] && [string is double -strict $tot]} {
    set pw [format %.4f [expr {$tot * 1e3}]]
}
if {$pw eq "none"} { lappend bad "no total power" }
dict set rec power [dict create corner [lindex [dict keys $corners] 0] total_mw $pw activity [dict get $o -activity] \
    clock_period [spec block sdc clock_period]]
foreach c [dict keys $corners] {
    foreach k {setup hold} {
        set v [expr {![llength $nolib] && [regexp "UTFA $k $c\n.*?(-?\\d+\\.\\d+)\\s+slack \\(" $text -> x] ? $x : "none"}]
        dict set rec corners $c ${k}_slack $v
        if {![string is double -strict $v] || $v < 0} { lappend bad "$c $k slack $v" }
    }
    if {![file exists [file join $out $c.spef]] || [file size [file join $out $c.spef]] < 1000} {
        lappend bad "$c: no SPEF written"
    }
    dict set rec corners $c spef [file join $out $c.spef]
}
# the limits of every corner: the pin of least slack per check, a FAIL line per corner and check
# that OpenSTA marks VIOLATED; a check with no line in a corner's report was not made there
set flagged 0
foreach c [dict keys $corners] {
    set from [string first "UTFA limits $c\n" $text]
    set to [string first "\nUTFA limits " $text [expr {$from + 1}]]
    set part [expr {$from < 0 || $to < 0 ? "" : [string range $text $from $to]}]
    foreach {kind title} {max_transition {max slew} max_capacitance {max capacitance} max_fanout {max fanout}} {
        if {![regexp "\n$title\n\nPin\[^\n\]*\n-+\n(\\S+) +(\\S+) +(\\S+) +(\\S+)? *\\((MET|VIOLATED)\\)" $part -> pin l v sl tag]} {
            dict set rec corners $c limits $kind none
            lappend bad "$c $kind: not checked (no '$title' line in the report of corner $c)"
            continue
        }
        # OpenSTA leaves some slacks blank (a fanout of 10 over a limit of 9 printed none): the
        # slack of a max check is its limit less its value
        if {$sl eq ""} { set sl [expr {$l - $v}] }
        dict set rec corners $c limits $kind [dict create pin $pin limit $l value $v slack $sl]
        if {$tag ne "MET"} { lappend bad "$c $kind: $pin $v over its limit $l (slack $sl)"; incr flagged }
    }
}
set lim none
regexp {UTFA limit_counts (\d+) (\d+) (\d+)} $text -> s cap fo
if {[info exists s]} { set lim [list max_transition $s max_capacitance $cap max_fanout $fo] }
dict set rec limit_violations $lim
# the counts over every corner agree with the corners' own lines, or the gate fails on them
if {$lim eq "none" || ($s + $cap + $fo && !$flagged)} { lappend bad "limit violations: $lim" }
utfa_write [file join $out sta.rec] $rec
if {[llength $bad]} { puts "sta $which $util: FAIL\n[join $bad \n]"; exit 1 }
puts "sta $which $util: pass ([join [lmap c [dict keys $corners] {format "%s setup %s hold %s" $c [dict get $rec corners $c setup_slack] [dict get $rec corners $c hold_slack]}] {, }])"
