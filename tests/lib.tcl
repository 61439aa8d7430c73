# Test helpers. A test file sources this, declares tests with `test`, and ends with `done_tests`.
# Each test prints one line: "PASS name" or "FAIL name: why". There is no skip.
source [file join [file dirname [info script]] .. flow common.tcl]

set ::tests_failed 0
set ::tests_file [file rootname [file tail [info script]]]
if {[info exists ::argv0]} { set ::tests_file [file rootname [file tail $::argv0]] }

proc test {name body} {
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

# A fresh scratch folder for one test: build/tests/FILE/NAME
proc scratch {name} {
    set d [file join $::utfa::build tests $::tests_file $name]
    file delete -force $d
    file mkdir $d
    return $d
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
