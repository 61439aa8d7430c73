# Independent bench (verify/): shares no code with the characterizer (flow/characterize.tcl,
# flow/ngspice.tcl, flow/liberty.tcl); of flow/ it uses only common.tcl (paths, spec, tool runners).
# Independent bench (gate 8 and 13): deck writing and waveform measurement, written apart from
# the characterization code on purpose. The cell input is driven by two kit inverters whose
# output is loaded to give a realistic (non-linear) edge near the datasheet slew; waveforms are
# written with `wrdata` and every crossing and integral is measured here in Tcl (no .meas).
# The re-simulated arc uses the same driver, its load tuned per input edge until the measured
# pin slew is the datasheet slew (resim_deck, resim_measure; the tuning loop is in bench.tcl).
# Source after common.tcl and verify/lib.tcl.

namespace eval ::vsim {
    # Each input edge gets its own segment so that everything settles before the next one: 3 ns,
    # or the spec's logic_settle_ns of the corner (by which the logic check holds every cell
    # settled) plus 1 ns where that is longer (bench.tcl sets it per corner).
    variable seg_ns   3.0
    # Source edge of the driver chain: fast, the inverters shape the real edge.
    variable src_ns   0.02
    # Where in a segment the edges start.
    variable edge_ns  0.2
    # Typical hd input pin capacitance (pF), subtracted when sizing the driver load; the real
    # slew is measured anyway and the Liberty is read at the measured slew.
    variable cin_guess 0.0025
    # Driver chain: inv_1 shapes the source edge, clkinv_2 (nearly equal rise and fall
    # strength) drives the cell through an added load.
    variable drv1 sky130_fd_sc_hd__inv_1
    variable drv2 sky130_fd_sc_hd__clkinv_2
    # Re-simulated arc: rounds of candidate driver loads, each round one ngspice session; the
    # spread of the candidates around the running estimate per round (the check wants the pin
    # slew within 1 % of the datasheet slew: vcheck resim_slew_rel).
    variable resim_spread {0.5 0.05 0.005}
    # The stimuli's transients are dealt round-robin to ngspice sessions run side by side (part1
    # ...), one per this many stimuli, each writing its waveforms into the bench folder: a
    # five-input cell's 80 stimuli took 36 minutes in one session at ss. The count follows from the
    # cell alone, so the figures are the same on any machine.
    variable per_part 8
}

# The kit's combined model library, section MODEL, cut down to the kit devices (sky130_fd_pr__*)
# that the netlist texts TEXTS name, written under build/verify/models (never under $PDK_ROOT);
# returns its path. Files the section includes that set only parameters and options are included
# as they are; of every other file only the .subckt blocks of those devices are kept, copied line
# for line (ngspice takes about 3 s a session to read the whole library, which no deck of the
# bench needs). A device the deck names and the library lacks stops here, not in ngspice.
proc ::vsim::models {model texts} {
    set want [lsort -unique [regexp -all -inline {sky130_fd_pr__\w+} [join $texts \n]]]
    set root [file join [utfa_kit] libs.tech combined]
    set lib [file join $root sky130.lib.spice]
    if {![regexp "\n\\.lib $model\n(.*?)\n\\.endl $model" "\n[utfa_read $lib]" -> sec]} { utfa_die "no .lib $model" $lib }
    set dir [file join $::utfa::build verify models $model [join [lmap d $want { string range $d 14 end }] -]]
    set out {}; set found {}
    foreach line [split $sec \n] {
        if {![regexp {^\.include\s+(\S+)} $line -> f]} { lappend out $line; continue }
        set text [utfa_read [file join $root $f]]
        if {![regexp -line -nocase {^\s*[^*+\s.]|^\s*\.(?!param|option)} $text]} { lappend out ".include [file join $root $f]"; continue }
        set keep {}; set on 0
        foreach l [split $text \n] {
            if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> name]} { set on [expr {$name in $want}]; if {$on} { lappend found $name } }
            if {$on} { lappend keep $l }
            if {[regexp -nocase {^\.ends} $l]} { set on 0 }
        }
        if {[llength $keep]} {
            set part [file join $dir [string map {/ _} $f]]
            vsim_write_new $part [join $keep \n]\n
            lappend out ".include $part"
        }
    }
    foreach d $want { if {$d ni $found} { utfa_die "no .subckt $d in the files of section $model" $lib } }
    set f [file join $dir models.lib]
    vsim_write_new $f "* section $model of $lib, devices [join $want { }] only (verify/sim.tcl)\n[join $out \n]\n"
    return $f
}

# Write FILE unless it holds TEXT already, through a temporary file renamed into place (benches
# of several cells run side by side and read the same files).
proc vsim_write_new {file text} {
    if {[file exists $file] && [utfa_read $file] eq $text} return
    file mkdir [file dirname $file]
    utfa_write $file.[pid] $text
    file rename -force $file.[pid] $file
}

# Ports of subckt NAME in NETLIST, in order (continuation lines joined).
proc ::vsim::ports {netlist name} {
    set t [string map [list "\n+" " "] [utfa_read $netlist]]
    foreach line [split $t \n] {
        if {[string equal -nocase [lindex $line 0] .subckt] && [lindex $line 1] eq $name} {
            return [lrange [lsearch -all -inline -not -glob [lrange $line 2 end] *=*] 0 end]
        }
    }
    utfa_die "no .subckt $name" $netlist
}

# Devices (X... sky130_fd_pr__* or M...) inside subckt NAME, and inside the subckts of NETLIST it
# instantiates (a composite of kit cells).
proc ::vsim::device_count {netlist name} {
    set t [string map [list "\n+" " "] [utfa_read $netlist]]
    set body [dict create]; set cur ""
    foreach line [split $t \n] {
        set w [string tolower [lindex $line 0]]
        if {$w eq ".subckt"} { set cur [lindex $line 1]; dict set body $cur {}; continue }
        if {$w eq ".ends"} { set cur ""; continue }
        if {$cur ne ""} { dict lappend body $cur $line }
    }
    if {![dict exists $body $name]} { utfa_die "no .subckt $name" $netlist }
    count_in $body $name
}
proc ::vsim::count_in {body name} {
    set n 0
    foreach line [dict get $body $name] {
        set w [string tolower [lindex $line 0]]
        set model [lindex [lsearch -all -inline -not -glob [lrange $line 1 end] *=*] end]
        if {[regexp {^m} $w] || ([regexp {^x} $w] && [regexp {sky130_fd_pr__} $line])} {
            incr n
        } elseif {[regexp {^x} $w] && [dict exists $body $model]} {
            incr n [count_in $body $model]
        }
    }
    return $n
}

# Text of a kit standard-cell subckt from the kit spice netlist.
proc ::vsim::kit_subckt {name} {
    set f [file join [utfa_kit] libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set t [utfa_read $f]
    if {![regexp -nocase "\n(\\.subckt $name .*?\n\\.ends)" $t -> s]} { utfa_die "no $name in kit spice" $f }
    return $s
}

# Load (pF) on the last driver at which its average 20-80 transition equals TARGET, from the
# kit Liberty of the corner (driver sizing only; the bench measures the slew it really gets).
proc ::vsim::driver_load {kitlib target} {
    variable drv1; variable drv2
    lassign [inv_tables $kitlib $drv2] cin2 tr2 tf2
    lassign [inv_tables $kitlib $drv1] cin1 tr1 tf1
    # first stage: driven by a fast edge, loaded by the second stage
    set s1 [expr {([vlib::lookup $tr1 0.02 $cin2] + [vlib::lookup $tf1 0.02 $cin2]) / 2}]
    set lo 0.0; set hi 0.5
    for {set k 0} {$k < 40} {incr k} {
        set c [expr {($lo + $hi) / 2}]
        set s [expr {([vlib::lookup $tr2 $s1 $c] + [vlib::lookup $tf2 $s1 $c]) / 2}]
        if {$s > $target} { set hi $c } else { set lo $c }
    }
    return [expr {($lo + $hi) / 2}]
}

# {input-cap rise-transition-table fall-transition-table} of a kit inverter.
proc ::vsim::inv_tables {kitlib inv} {
    set lib [vlib::load $kitlib $inv]
    foreach p [vlib::groups [dict get $lib cell] pin] {
        if {[vlib::attr $p direction] eq "input"} { set cin [vlib::attr $p capacitance]; continue }
        set tg [lindex [vlib::groups $p timing] 0]
        set tr [vlib::table $lib [lindex [vlib::groups $tg rise_transition] 0]]
        set tf [vlib::table $lib [lindex [vlib::groups $tg fall_transition] 0]]
    }
    return [list $cin $tr $tf]
}

# The list of measured edges: for every input, every state of the other inputs, a rise then
# a fall, each stimulus its own transient (block) from the operating point at its side state
# with the measured input low: the two measured edges, each in a segment of its own (a settle
# segment before them waited on a circuit already at its operating point: the same figures to
# every digit on utfa_fa_mirror_1 at tt, a third of the time steps saved). Returns {edges
# tstop}: edges a list of dicts {input I dir rise|fall side {pin val ...} block K t0 SEGSTART}
# (t0 within the block), tstop a block's length (ns). (One transient over every stimulus stopped
# ngspice 45 some 490 ns in, "Timestep too small", on the drivers alone with no cell in the deck;
# a block per stimulus keeps every time short. Stack nodes then start where the operating point
# puts them, not where the previous stimulus left them: up to 3 % on a full adder's figures.)
proc ::vsim::schedule {inputs} {
    variable seg_ns
    set edges {}; set k 0
    foreach in $inputs {
        set others [lsearch -all -inline -exact -not $inputs $in]
        set n [llength $others]
        for {set s 0} {$s < (1 << $n)} {incr s} {
            set side {}
            for {set j 0} {$j < $n} {incr j} { dict set side [lindex $others $j] [expr {($s >> ($n - 1 - $j)) & 1}] }
            foreach dir {rise fall} t0 [list 0 $seg_ns] {
                lappend edges [dict create input $in dir $dir side $side block $k t0 $t0]
            }
            incr k
        }
    }
    return [list $edges [expr {2 * $seg_ns}]]
}

# PWL points (s, V) of pin PIN in the block of the rise edge E: the side value from the start,
# or for the measured input low, then its rise and fall ramps of RAMP ns at voltage VDD.
proc ::vsim::pwl {pin e vdd ramp} {
    variable seg_ns; variable edge_ns
    if {[dict get $e input] ne $pin} {
        set v [expr {[dict get $e side $pin] * $vdd}]
        return [list 0 $v]
    }
    set pts [list 0 0]
    foreach t [list $edge_ns [expr {$seg_ns + $edge_ns}]] a [list 0 $vdd] b [list $vdd 0] {
        lappend pts [format %.6g [expr {$t * 1e-9}]] $a [format %.6g [expr {($t + $ramp) * 1e-9}]] $b
    }
    return $pts
}

# Instance line for subckt NAME with ports mapped by name through MAP (port -> node).
proc ::vsim::inst {iname name ports map} {
    set nodes {}
    foreach p $ports {
        if {![dict exists $map $p]} { utfa_die "bench: port $p of $name has no bench node" }
        lappend nodes [dict get $map $p]
    }
    return "$iname [join $nodes { }] $name"
}

# Write the deck for one cell and corner into DIR; returns the dict of bench settings.
proc ::vsim::write_deck {dir cfg} {
    variable src_ns; variable drv1; variable drv2; variable per_part
    dict with cfg {}
    set kit [utfa_kit]
    lassign [schedule $inputs] edges tstop
    set first [lindex $edges 0]
    set L {}
    lappend L "* Utfa independent bench: $subckt at $corner (generated by verify/bench.tcl)"
    set drivers [list [kit_subckt $drv1] [kit_subckt $drv2]]
    lappend L ".include \"[models $model [list [utfa_read $netlist] {*}$drivers]]\""
    lappend L ".include \"[file normalize $netlist]\""
    lappend L {*}$drivers
    lappend L ".temp $temp" ".option gmin=1e-15 reltol=1e-4" ""
    lappend L "VDRV vdrv 0 $vdd"
    # instance D: inverter-driven bench; its supplies are its own so energy is the cell's only
    lappend L "VPD pd 0 $vdd" "VBD bd 0 $vdd" "VGD gd 0 0"
    set map [dict create VGND gd VNB 0 VPB bd VPWR pd]
    foreach o $outputs { dict set map $o d_$o; lappend L "CLD_$o d_$o 0 ${load}p" }
    foreach i $inputs {
        dict set map $i in_$i
        lappend L "VS_$i s_$i 0 PWL([pwl $i $first $vdd $src_ns])"
        lappend L "XA_$i s_$i 0 0 vdrv vdrv m_$i $drv1"
        lappend L "XB_$i m_$i 0 0 vdrv vdrv r_$i $drv2"
        lappend L "CX_$i r_$i 0 ${cx}p" "VM_$i r_$i in_$i 0"
    }
    lappend L [inst XD $subckt $ports $map] ""
    # instance L, in a deck of its own (the leakage session, part0): DC inputs, supplies measured
    # apart; beside instance D it would be evaluated at every time step of every transient
    set map [dict create VGND 0 VNB 0 VPB bl VPWR pl]
    set LL [list "VPL pl 0 $vdd" "VBL bl 0 $vdd"]
    foreach o $outputs { dict set map $o l_$o }
    foreach i $inputs { dict set map $i li_$i; lappend LL "VL_$i li_$i 0 dc 0" }
    lappend LL [inst XL $subckt $ports $map] ""
    # control: one transient per stimulus (dealt round-robin to the parts), then one operating
    # point per input state (in the first part); every waveform file lands in DIR
    set vecs [list v(pd)]
    foreach i $inputs { lappend vecs v(in_$i) i(VM_$i) }
    foreach o $outputs { lappend vecs v(d_$o) }
    lappend vecs i(VPD) i(VBD) i(VGD)
    set head [list ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=9"]
    set blocks [llength [lsort -unique [lmap e $edges { dict get $e block }]]]
    set parts [expr {($blocks + $per_part - 1) / $per_part}]
    for {set p -1} {$p < $parts} {incr p} { set C($p) $head }
    foreach e $edges {
        if {[dict get $e dir] ne "rise"} continue
        set p [expr {[dict get $e block] % $parts}]
        foreach i $inputs { lappend C($p) "alter VS_$i pwl = \[ [pwl $i $e $vdd $src_ns] \]" }
        lappend C($p) "tran 1p ${tstop}n 0 2p" "wrdata ../tran_[dict get $e block].txt [join $vecs { }]" "destroy all"
    }
    set n [llength $inputs]
    for {set s 0} {$s < (1 << $n)} {incr s} {
        for {set k 0} {$k < $n} {incr k} {
            lappend C(-1) "alter VL_[lindex $inputs $k] dc = [expr {(($s >> ($n - 1 - $k)) & 1) * $vdd}]"
        }
        lappend C(-1) "op" "wrdata ../leak_$s.txt i(VPL) i(VBL) [join [lmap o $outputs {set o v(l_$o)}] { }]"
    }
    set head [lrange $L 0 [lsearch -exact $L "VDRV vdrv 0 $vdd"]-1]
    for {set p -1} {$p < $parts} {incr p} {
        set pd [file join $dir part[expr {$p + 1}]]
        file delete -force $pd
        set body [expr {$p < 0 ? [concat $head $LL] : $L}]
        utfa_write [file join $pd bench.spice] [join [concat $body $C($p) [list "quit" ".endc" ".end"]] \n]\n
        utfa_write [file join $pd .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
    }
    return $edges
}

# Deck of one tuning round of the re-simulated arc in DIR: every candidate is its own copy of
# the bench driver (inv_1, clkinv_2, the candidate load CX on the pin) and of the cell, the side
# inputs at their DC values (the state of the candidate's run), the datasheet load on every
# output; the driver source makes one input edge DIR at edge_ns. CANDS: list of {run dir cx-pF}
# (runs: the arc's `runs`). Vectors per candidate k: v(rin_k), i(VRM_k) and v(ro_k_OUT).
proc ::vsim::resim_deck {dir cfg arc cands} {
    variable src_ns; variable edge_ns; variable seg_ns; variable drv1; variable drv2
    dict with cfg {}
    set kit [utfa_kit]
    set in [dict get $arc in]
    set L {}
    lappend L "* Utfa independent bench: re-simulated arc [dict get $arc in]->[dict get $arc out] of $subckt at $corner, active driver (verify/bench.tcl)"
    set drivers [list [kit_subckt $drv1] [kit_subckt $drv2]]
    lappend L ".include \"[models $model [list [utfa_read $netlist] {*}$drivers]]\""
    lappend L ".include \"[file normalize $netlist]\""
    lappend L {*}$drivers
    lappend L ".temp $temp" ".option gmin=1e-15 reltol=1e-4" "" "VDRV vdrv 0 $vdd"
    set vecs {}
    set k 0
    foreach c $cands {
        lassign $c run d cx
        set side [dict get $arc runs $run side]
        set v0 [expr {$d eq "rise" ? 0 : $vdd}]; set v1 [expr {$d eq "rise" ? $vdd : 0}]
        set map [dict create VGND 0 VNB 0 VPB vdrv VPWR vdrv]
        foreach p $inputs {
            if {$p eq $in} { dict set map $p rin_$k; continue }
            dict set map $p [expr {[dict get $side $p] ? "vdrv" : "0"}]
        }
        lappend L "VRS_$k rs_$k 0 PWL(0 $v0 [format %.6gn $edge_ns] $v0 [format %.6gn [expr {$edge_ns + $src_ns}]] $v1)"
        lappend L "XRA_$k rs_$k 0 0 vdrv vdrv rm_$k $drv1"
        lappend L "XRB_$k rm_$k 0 0 vdrv vdrv rr_$k $drv2"
        lappend L "CRX_$k rr_$k 0 [format %.6g $cx]p" "VRM_$k rr_$k rin_$k 0"
        lappend vecs v(rin_$k) i(VRM_$k)
        foreach o $outputs {
            dict set map $o ro_${k}_$o
            lappend L "CRL_${k}_$o ro_${k}_$o 0 ${load}p"
            lappend vecs v(ro_${k}_$o)
        }
        lappend L [inst XR_$k $subckt $ports $map]
        incr k
    }
    lappend L "" ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=9"
    lappend L "tran 1p ${seg_ns}n 0 2p" "wrdata tran.txt [join $vecs { }]" "quit" ".endc" ".end"
    file mkdir $dir
    foreach f [glob -nocomplain -directory $dir tran.txt] { file delete $f }
    utfa_write [file join $dir bench.spice] [join $L \n]\n
    utfa_write [file join $dir .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
}

# Measure a tuning round written by resim_deck and run in DIR: per candidate {key dir cx slew
# outs {OUT {dir delay trans} ...} before {OUT v} after {OUT v}}, the output voltages
# at the start and at the end (the caller checks them against the function); units ns, pF.
proc ::vsim::resim_measure {dir cfg cands} {
    variable seg_ns
    dict with cfg {}
    set w [read_tran [file join $dir tran.txt] $seg_ns]
    set time [lmap t [dict get $w time] { expr {$t * 1e9} }]
    set n [llength $time]
    set out {}
    set k 0
    foreach c $cands {
        lassign $c run d cx
        set m [dict create key $run dir $d cx $cx slew "" outs {} before {} after {}]
        set ed [edge $time [dict get $w v(rin_$k)] $vdd $d 0 $n]
        if {$ed ne ""} {
            lassign $ed tin sin
            dict set m slew $sin
            foreach o $outputs {
                set v [dict get $w [string tolower v(ro_${k}_$o)]]
                set a [lindex $v 0]; set b [lindex $v end]
                dict set m before $o $a; dict set m after $o $b
                set od [expr {$b > $a ? "rise" : "fall"}]
                set eo [edge $time $v $vdd $od 0 $n]
                if {$eo eq ""} continue
                lassign $eo tout sout
                dict set m outs $o [dict create dir $od delay [expr {$tout - $tin}] trans $sout]
            }
        }
        lappend out $m
        incr k
    }
    return $out
}

# Read a wrdata file (single scale, names on the first line) -> dict name -> list of values.
proc ::vsim::read_wrdata {file} {
    set fh [open $file]
    gets $fh head
    set names [lmap n $head { string tolower $n }]
    set cols [lmap n $names { list }]
    set data [dict create]
    foreach n $names { dict set data $n {} }
    set rows [split [string trim [read $fh]] \n]
    close $fh
    set k 0
    foreach n $names {
        dict set data $n [lmap r $rows { lindex $r $k }]
        incr k
    }
    return $data
}

# A transient's wrdata FILE, which must reach its stop time TSTOP_NS (ns): a transient cut
# short (aborted, or a session that died) can leave a file whose edges still look whole.
proc ::vsim::read_tran {file tstop_ns} {
    set w [read_wrdata $file]
    set t [lindex [dict get $w time] end]
    if {![string is double -strict $t] || $t * 1e9 < $tstop_ns * (1 - 1e-6)} {
        error "bench: $file ends at '$t' s, before its stop time $tstop_ns ns"
    }
    return $w
}

# Index of the first sample with time >= T (binary search).
proc ::vsim::at {time t} {
    set lo 0; set hi [expr {[llength $time] - 1}]
    while {$lo < $hi} {
        set m [expr {($lo + $hi) / 2}]
        if {[lindex $time $m] < $t} { set lo [expr {$m + 1}] } else { set hi $m }
    }
    return $lo
}

# First time in samples [i0, i1) where V crosses LEVEL in direction DIR (rise|fall), linear
# between samples; "" if it does not.
proc ::vsim::cross {time v level dir i0 i1} {
    for {set i [expr {$i0 + 1}]} {$i < $i1} {incr i} {
        set a [lindex $v [expr {$i - 1}]]; set b [lindex $v $i]
        if {($dir eq "rise" && $a < $level && $b >= $level) || ($dir eq "fall" && $a > $level && $b <= $level)} {
            set ta [lindex $time [expr {$i - 1}]]; set tb [lindex $time $i]
            return [expr {$ta + ($level - $a) * ($tb - $ta) / ($b - $a)}]
        }
    }
    return ""
}

# Trapezoid integral of Y over samples [i0, i1].
proc ::vsim::integral {time y i0 i1} {
    set s 0.0
    for {set i $i0} {$i < $i1} {incr i} {
        set j [expr {$i + 1}]
        set s [expr {$s + ([lindex $y $i] + [lindex $y $j]) * ([lindex $time $j] - [lindex $time $i]) / 2}]
    }
    return $s
}

# 50 % time, 20-80 % transition of node V in [i0, i1), edge DIR; {} if no full edge.
proc ::vsim::edge {time v vdd dir i0 i1} {
    set t50 [cross $time $v [expr {0.5 * $vdd}] $dir $i0 $i1]
    set t20 [cross $time $v [expr {0.2 * $vdd}] $dir $i0 $i1]
    set t80 [cross $time $v [expr {0.8 * $vdd}] $dir $i0 $i1]
    if {$t50 eq "" || $t20 eq "" || $t80 eq ""} { return {} }
    return [list $t50 [expr {abs($t80 - $t20)}]]
}

# Run the parts of a bench deck (DIR/part*/bench.spice, write_deck) side by side, each in its
# own folder; an error names the first that failed.
proc ::vsim::ngspice_parts {dir} {
    set here [pwd]; set runs {}
    foreach pd [lsort -dictionary [glob -directory $dir -type d part*]] {
        cd $pd
        # the shell writes the log, so the pipe this waits on carries nothing
        lappend runs [list $pd [open [list | sh -c {exec ngspice -b bench.spice < /dev/null > bench.log 2>&1}] r]]
        cd $here
    }
    set bad ""
    foreach r $runs {
        lassign $r pd chan
        if {[catch {close $chan} err] && $bad eq ""} { set bad "$pd: $err" }
    }
    foreach r $runs {
        if {$bad eq ""} { if {[catch {check_log [lindex $r 0] 0 ""} e]} { set bad $e } }
    }
    if {$bad ne ""} { error "bench: $bad" }
}

# An ngspice log in DIR that must show a complete run.
proc ::vsim::check_log {dir rc err} {
    set log [utfa_read [file join $dir bench.log]]
    # an aborted transient ("Timestep too small") still ends "done", with the waveforms cut short
    if {$rc || ![string match "*ngspice*done*" $log] || [regexp -line {^Error[^\n]*} $log m] || [string match "*simulation(s) aborted*" $log]} {
        error "bench: ngspice failed in $dir: [expr {$rc ? $err : ""}] [string range $log end-1500 end]"
    }
}

# Run ngspice on DIR/bench.spice in DIR (its .spiceinit, wrdata files and log land there).
proc ::vsim::ngspice {dir} {
    set here [pwd]; cd $dir
    set rc [catch {exec ngspice -b bench.spice < /dev/null > bench.log 2>@1} err]
    cd $here
    check_log $dir $rc $err
}
