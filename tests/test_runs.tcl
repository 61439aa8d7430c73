# Runs that cannot finish fail: every ngspice runner (the characterizer flow/characterize.tcl with
# its driver calibration's runner, the logic check flow/simulate.tcl, the independent bench
# verify/bench.tcl and its swing check verify/swing.tcl) on a copy of the first cell's extracted
# netlist with tests/cases/abort_element.sp planted in its subckt, which stops every transient
# with "Timestep too small" 50 ps after it starts; and the checks of a run that ended early
# without saying so (a transient that stopped before its stop time, fewer transients than the
# deck has, a waveform file cut short).
source [file join [file dirname [info script]] lib.tcl]
source [file join $::utfa::root flow ngspice.tcl]
namespace eval ::vsim {}
source [file join $::utfa::root verify sim.tcl]

set cell [lindex [utfa_cells] 0]
set abort [utfa_read [file join $::utfa::root tests cases abort_element.sp]]
proc aborting {name} {
    set d [scratch $name]
    set lines [lsearch -all -inline -not -regexp [split $::abort \n] {^\s*(\*|$)}]
    return [list $d [plant_in_subckt [built $::cell $::cell.pex.spice] $::cell [join $lines \n] $d]]
}
proc tool {args} { list tclsh [file join $::utfa::root {*}$args] }

test characterizer_fails_on_an_aborted_transient {
    lassign [aborting char] d sp
    set drv [file join $::utfa::build char tt driver.tcl]
    set out [must_fail {*}[tool flow characterize.tcl] $::cell -corner tt -netlist $sp -driver $drv -out $d/c.char.tcl]
    assert {[string match "*did not finish*Timestep too small*" $out]} $out
    assert {![file exists $d/c.char.tcl]} "a char file was written"
}

test logic_check_fails_on_an_aborted_transient {
    lassign [aborting logic] d sp
    set out [must_fail {*}[tool flow simulate.tcl] $::cell -spice $sp -corner tt -out $d]
    assert {[string match "*ngspice: Timestep too small*" $out]} $out
}

test bench_fails_on_an_aborted_transient {
    lassign [aborting bench] d sp
    set out [must_fail {*}[tool verify bench.tcl] $::cell -corner tt -netlist $sp -out $d -nocheck]
    assert {[string match "*bench: ngspice failed*simulation(s) aborted*" $out]} $out
}

test swing_bench_fails_on_an_aborted_transient {
    lassign [aborting swing] d sp
    set out [must_fail {*}[tool verify swing.tcl] $::cell -corner tt -netlist $sp -out $d]
    assert {[string match "*bench: ngspice failed*simulation(s) aborted*" $out]} $out
}

# The characterizer's check of a finished run, on texts made here (ngspice's own lines).
set deck "tran 1e-12 2e-09 0 1e-12\nmeas tran x\ntran 1e-12 3e-09 0 1e-12\n"
test ngs_incomplete_passes_a_whole_run {
    assert {[ngs_incomplete $deck "T 2e-09 2.00000E-09\nR a 1\nT 3e-09 3.00000E-09\n"] eq ""}
}
# each way a run can fall short, with the reason ngs_incomplete must give
foreach {name text want} {
    a_transient_that_stopped_early "T 2e-09 2.00000E-09\nT 3e-09 1.5E-09\n" "a transient to 3e-09 s ended at 1.5E-09 s"
    a_missing_transient "T 2e-09 2.00000E-09\n" "1 transients reported their end, of 2 to 2 in the deck"
    an_unparsed_end "T 2e-09 2.00000E-09\nT 3e-09 \$&ngs_end\n" "a transient to 3e-09 s ended at*"
    an_abort "T 2e-09 2.00000E-09\ndoAnalyses: TRAN:  Timestep too small; time = 5e-11\nT 3e-09 3E-09\n" "Timestep too small; time = 5e-11"
} {
    test ngs_incomplete_fails_$name {
        set why [ngs_incomplete $deck [subst -nocommands -novariables $text]]
        assert {[string match $want $why]} $why
    }
}

# The bench's reader of a waveform file, cut just before and at its stop time.
foreach {name last ok} {cut_short 2.999e-09 0 whole 3e-09 1} {
    test bench_wrdata_$name {
        set f [utfa_write [file join [scratch wrdata_$name] tran.txt] "time v(a)\n0 0\n1e-09 1\n$last 1\n"]
        set rc [catch {vsim::read_tran $f 3.0} err]
        assert {$rc == !$ok} "read_tran on a file ending at $last s: rc $rc ($err)"
        if {!$ok} { assert {[string match "*before its stop time 3.0 ns*" $err]} $err }
    }
}

done_tests
