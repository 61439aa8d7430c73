# Characterizer: its Liberty is checked by the independent bench in verify/, which shares no code with it.
# ngspice helpers shared by characterization decks: corner header, the cell's subckt,
# one batch run per deck, and the "R key value..." result lines the decks echo.
# Source after common.tcl.

# Header lines for a corner: kit models (the standard-cell FETs of the combined library, see
# ngs_models), temperature, gmin, time-step control.
# gmin 1e-15: the default 1e-12 inflates pA leakage about 5x (field notes).
# trtol 1, reltol 2e-5, bypass: the step follows the waveforms (local truncation error) below a
# maximum of a fiftieth of the transient (ngs_tran), instead of a small fixed maximum step set
# from the load. Measured on 49 points of utfa_fa_mirror_1's tt grid against a reference with a
# sixteenth of the old decks' maximum step: delays within 0.24 %, transitions 2.3 %, energies
# 0.7 %, pin charge 0.8 %, pin slew 0.12 %; the old decks 0.8 %, 2.4 %, 1.8 %, and up to 4x on
# the pin charge and slew of a fast input edge where a large load had set a 50 ps maximum step.
# CPU on that sample: 5.4 s against 13.7 s for the old decks, both on these models (reltol 1e-5
# without bypass: 6.6 s).
proc ngs_header {corner} {
    set c [spec corners $corner]
    return [join [list \
        "* utfa characterization deck, corner $corner" \
        ".include [ngs_models [dict get $c model_section]]" \
        ".temp [dict get $c temperature]" \
        ".option gmin=1e-15 trtol=1 reltol=2e-5 bypass=1"] \n]
}

# The FET models that kit standard cells and Utfa cells use; a deck with any other device of the
# kit fails in ngspice (unknown subcircuit), it is never simulated without its model.
set ::ngs_devices {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_hvt}

# The section SECTION of the kit's combined library reduced to those FETs, written once under
# build/char/models/ (never under $PDK_ROOT) and returned as a path: its parameter lines and
# parameter files as the kit has them, models_global.spice, and from models_fet.spice only the
# .subckt blocks of ::ngs_devices, copied line for line; the bipolar, diode, resistor, capacitor
# and legacy discrete models are left out. ngspice loads it in 0.1 s instead of about 3 s (one
# load per session) and gives the same results to every digit (checked on 49 points of
# utfa_fa_mirror_1's tt grid).
proc ngs_models {section} {
    set dir [file join [utfa_kit] libs.tech combined]
    set out [file join $::utfa::build char models $section.lib]
    set fet [file join $::utfa::build char models models_fet.spice]
    set lib [file join $dir sky130.lib.spice]
    set text [utfa_read $lib]
    set a [string first "\n.lib $section\n" $text]
    set e [string first "\n.endl $section" $text [expr {$a + 1}]]
    if {$a < 0 || $e < 0} { utfa_die "no section $section" $lib }
    set body [string range $text $a $e]
    set lines {}
    foreach line [split $body \n] {
        if {[regexp {^\.include\s+(\S+)} $line -> f]} {
            switch -glob -- $f {
                continuous/parameters_* - continuous/models_global.spice { lappend lines ".include [file join $dir $f]" }
                continuous/models_fet.spice { lappend lines ".include $fet" }
            }
        } elseif {[regexp {^\.param\s} $line]} { lappend lines $line }
    }
    if {![file exists $fet]} { ngs_write_atomic $fet [ngs_fet_subset [file join $dir continuous models_fet.spice]] }
    set want "* $section of $lib, standard-cell FETs only (flow/ngspice.tcl ngs_models)\n[join $lines \n]\n"
    if {![file exists $out] || [utfa_read $out] ne $want} { ngs_write_atomic $out $want }
    return $out
}

# The .subckt blocks of ::ngs_devices in the kit's models_fet.spice FILE, as text.
proc ngs_fet_subset {file} {
    set out {}; set keep 0; set found {}
    foreach line [split [utfa_read $file] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set keep [expr {$name in $::ngs_devices}]
            if {$keep} { lappend found $name }
        }
        if {$keep} { lappend out $line }
        if {[regexp -nocase {^\.ends} $line]} { set keep 0 }
    }
    foreach d $::ngs_devices { if {$d ni $found} { utfa_die "no .subckt $d" $file } }
    return "* from $file: the .subckt blocks of [join $::ngs_devices {, }]\n[join $out \n]\n"
}

# Write FILE by renaming a finished temporary copy: cells characterized side by side share it.
proc ngs_write_atomic {file text} {
    file mkdir [file dirname $file]
    set tmp $file.[pid]
    utfa_write $tmp $text
    file rename -force $tmp $file
}

# The subckt CELL from a netlist file (extracted .spice or the CDL schematic) as text, plus its ports.
# Copying only .subckt..ends keeps a stray .end or other cells out of the deck.
proc ngs_subckt {file cell} {
    set text [utfa_read $file]
    set out {}; set ports {}; set inside 0; set n 0
    foreach line [split $text \n] {
        incr n
        if {!$inside && [regexp -nocase "^\\s*\\.subckt\\s+$cell\\s+(.*)\$" $line -> p]} {
            set inside 1; set ports [regexp -all -inline {\S+} $p]
            set start $n
        }
        if {$inside} { lappend out $line }
        if {$inside && [regexp -nocase {^\s*\.ends} $line]} { set inside 0; break }
    }
    if {![llength $out]} { utfa_die "no .subckt $cell" $file }
    if {$inside} { utfa_die ".subckt $cell has no .ends" $file $start }
    # a port list continued on + lines
    set i 1
    while {[regexp {^\s*\+(.*)$} [lindex $out $i] -> more]} {
        lappend ports {*}[regexp -all -inline {\S+} $more]; incr i
    }
    set ports [lsearch -all -inline -not -regexp $ports {=}]
    return [list [join $out \n] $ports]
}

# The subckt NAME of the kit's standard-cell spice netlist as text (only that .subckt..ends, not
# the 16,000-line file), with its parallel fingers merged: device lines that differ only in their
# instance name and in drain/source order (same model, gate, bulk, w, l) become one line with
# m=N. In ngspice the m= instance is the same circuit (checked on sky130_fd_sc_hd__buf_8 driving
# utfa_fa_mirror_1 at tt: delays, supply and pin charge equal to 5 digits) and evaluates one
# device model instead of N, which halves the cost of a driven deck.
proc ngs_kit_subckt {name} {
    set f [file join [utfa_kit] libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set text [utfa_read $f]
    set a [string first "\n.subckt $name " $text]
    set e [string first "\n.ends" $text [expr {$a + 1}]]
    if {$a < 0 || $e < 0} { utfa_die "no .subckt $name in the kit spice" $f }
    set lines [split [string range $text [expr {$a + 1}] [expr {$e + 5}]] \n]
    set out [list [lindex $lines 0]]
    set order {}; set count [dict create]; set first [dict create]
    foreach line [lrange $lines 1 end-1] {
        set w [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^x} [lindex $w 0]] || [llength $w] < 6 || [regexp -nocase {\mm=} $line]} {
            utfa_die "unexpected line in kit subckt $name: $line" $f
        }
        lassign $w inst d g s b model
        set key [list $model $g $b [lsort [list $d $s]] [lsort [lrange $w 6 end]]]
        if {![dict exists $count $key]} { lappend order $key; dict set first $key $line }
        dict incr count $key
    }
    foreach key $order {
        set n [dict get $count $key]
        lappend out "[dict get $first $key][expr {$n > 1 ? " m=$n" : ""}]"
    }
    lappend out [lindex $lines end]
    return [join $out \n]
}

# Control lines of one transient to TSTOP (s): the maximum step TSTOP / 50 (ngs_header's
# tolerances set the step below it), then a line "T STOP END" with the last time point reached,
# which ngs_complete holds to the stop time.
proc ngs_tran {tstop} {
    set m [ngs_num [expr {$tstop / 50.0}]]
    list "tran $m [ngs_num $tstop] 0 $m" "let ngs_end = time\[length(time) - 1\]" "echo T [ngs_num $tstop] \$&ngs_end"
}

# Why the run of DECK that printed TEXT did not finish every transient ("" when it did): an
# aborted one ("Timestep too small", "simulation(s) aborted"), one that ended before its stop
# time, or fewer "T" lines than the deck has transients outside control blocks (a session cut
# short). The
# measurements of a cut transient can still be numbers, so they are never read alone.
proc ngs_incomplete {deck text} {
    foreach pat {{Timestep too small} {simulation(s) aborted} {doAnalyses:}} {
        set i [string first $pat $text]
        if {$i >= 0} { return "[string trim [lindex [split [string range $text $i end] \n] 0]]" }
    }
    # transients inside a control block (if ... end) may not run: only the others are counted
    set want 0; set most 0; set depth 0
    foreach line [split $deck \n] {
        if {[regexp {^(if|while|repeat|dowhile|foreach)\M} $line]} { incr depth }
        if {[regexp {^end\s*$} $line]} { incr depth -1 }
        if {[regexp {^tran\s} $line]} { incr most; if {!$depth} { incr want } }
    }
    set ends [regexp -all -line -inline {^T (\S+) (\S+)\s*$} $text]
    foreach {- stop end} $ends {
        if {![string is double -strict $end] || $end < $stop * (1 - 1e-6)} {
            return "a transient to $stop s ended at $end s"
        }
    }
    set n [expr {[llength $ends] / 3}]
    if {$n < $want || $n > $most} { return "$n transients reported their end, of $want to $most in the deck" }
    return ""
}

# Run DECK (text) in DIR with one thread; returns ngspice's output. Logs to DIR/NAME.log.
proc ngs_run {dir name deck} { lindex [ngs_run_all [list [list $dir $name $deck]]] 0 }

# Several ngspice sessions at once, one per {DIR NAME DECK} of RUNS, one thread each; returns
# their outputs in order, or an error naming the first that failed. (Sessions are independent:
# each transient starts from its own operating point, so how a deck is split changes no result.)
proc ngs_run_all {runs} {
    set here [pwd]; set open {}
    foreach r $runs {
        lassign $r dir name deck
        set dir [file normalize $dir]
        file mkdir $dir
        utfa_write [file join $dir .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
        utfa_write [file join $dir $name.sp] $deck
        set log [file join $dir $name.log]
        cd $dir
        # sh writes the log, so the pipe Tcl waits on carries nothing and cannot fill up
        set cmd {exec ngspice -b "$0" < /dev/null > "$1" 2>&1}
        lappend open [list [open [list | sh -c $cmd $name.sp $log] r] $dir $log]
        cd $here
    }
    set texts {}; set bad ""
    foreach o $open {
        lassign $o chan dir log
        set rc [catch {close $chan} err]
        set text [utfa_read $log]
        set deck [utfa_read [file join $dir [file rootname [file tail $log]].sp]]
        set why [ngs_incomplete $deck $text]
        if {$why ne "" && $bad eq ""} { set bad "ngspice did not finish in $dir ($log): $why" }
        if {$rc && $bad eq ""} { set bad "ngspice failed in $dir: $err\n[string range $text end-1500 end]" }
        lappend texts $text
    }
    if {$bad ne ""} { error $bad }
    return $texts
}

# Result lines "R key v1 v2 ..." -> dict key -> {v1 v2 ...}; every value must be a number
# (a failed .meas leaves its name unexpanded, which must stop the flow, not pass as 0).
proc ngs_results {text log} {
    set r [dict create]
    foreach line [split $text \n] {
        if {![regexp {^R (\S+) (.*)$} $line -> key vals]} continue
        foreach v $vals {
            if {![string is double -strict $v]} {
                error "ngspice measurement failed for $key (value '$v'), see $log"
            }
        }
        dict set r $key $vals
    }
    return $r
}

# A number in a deck: seconds/farads as plain exponent form.
proc ngs_num {x} { format %.6g $x }
