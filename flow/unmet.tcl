#!/usr/bin/env tclsh
# Gate: UNMET.md lists exactly the cell targets not met. Targets are the `targets` entry of each
# cell's function file: sites N (LEF width), and per kit cell a ratio limit on `worst delay ->OUT`
# (each output, each CI corner) and `total energy`, read from the ratio tables of the compare
# report. A missed target needs a row whose figure starts with "CELL KEY" (KEY: area, worst delay
# ->OUT, total energy); a met one must have none. Other rows (block, benchmarks) are not judged.
#   tclsh flow/unmet.tcl ?-unmet FILE? ?-compare FILE?      exit 0 pass, 1 fail, 2 bad input
source [file join [file dirname [info script]] common.tcl]

# Ratio tables of a compare report: dict "CELL / KIT" -> figure -> {corner value ...}.
proc ratio_tables {file} {
    set r [dict create]; set key ""; set corners {}
    foreach line [split [utfa_read $file] \n] {
        set cells [lmap x [lrange [split $line |] 1 end-1] { string trim $x }]
        if {[regexp {^ratio (\S+ / \S+)$} [lindex $cells 0] -> key]} { set corners [lrange $cells 2 end]; continue }
        if {![string match "|*" $line]} { set key ""; continue }
        if {$key eq "" || [string match "---*" [lindex $cells 0]]} continue
        foreach c $corners v [lrange $cells 2 end] { dict set r $key [lindex $cells 0] $c $v }
    }
    return $r
}

# Figures of UNMET.md rows (first column).
proc unmet_rows {file} {
    set rows {}
    foreach line [split [utfa_read $file] \n] {
        if {[regexp {^\|\s*([^|]*?)\s*\|} $line -> f] && $f ne "figure" && ![string match ---* $f]} { lappend rows $f }
    }
    return $rows
}

# {key reached-text met} for every target of CELL.
proc cell_targets {cell ratios} {
    set out {}
    set t [dict get [utfa_func $cell] targets]
    if {[dict exists $t sites]} {
        set lef [file join [utfa_cellsrc $cell] $cell.lef]
        if {![regexp {SIZE\s+(\S+)\s+BY} [utfa_read $lef] -> w]} { utfa_die "no SIZE" $lef }
        set n [expr {round($w / [spec template site_width])}]
        lappend out [list area "$n sites" [expr {$n <= [dict get $t sites]}]]
    }
    foreach kind {delay energy} {
        if {![dict exists $t $kind]} continue
        lassign [dict get $t $kind] kit lim
        if {![dict exists $ratios "$cell / $kit"]} { utfa_die "no ratio table $cell / $kit in the compare report" }
        set tab [dict get $ratios "$cell / $kit"]
        foreach fig [dict keys $tab [expr {$kind eq "delay" ? "worst delay ->*" : "total energy"}]] {
            set vals [dict values [dict get $tab $fig]]
            set met [expr {[tcl::mathfunc::max {*}$vals] <= $lim}]
            lappend out [list $fig "[join $vals { / }] x $kit (limit $lim)" $met]
        }
    }
    return $out
}

if {[info script] eq $::argv0} {
    set o [dict create -unmet [file join $::utfa::root UNMET.md] -compare [file join $::utfa::root reports compare.md]]
    foreach {k v} $argv {
        if {![dict exists $o $k]} { utfa_die "unknown option $k (known: [dict keys $o])" $::argv0 }
        dict set o $k $v
    }
    set ratios [ratio_tables [dict get $o -compare]]
    set rows [unmet_rows [dict get $o -unmet]]
    set bad {}
    foreach cell [utfa_cells] {
        if {![dict exists [utfa_func $cell] targets]} continue
        foreach t [cell_targets $cell $ratios] {
            lassign $t key reached met
            set has [llength [lsearch -all -glob $rows "$cell $key*"]]
            puts "unmet: $cell $key: $reached: [expr {$met ? "met" : "NOT met"}], UNMET.md rows $has"
            if {$met && $has} { lappend bad "$cell $key is met ($reached) but UNMET.md lists it" }
            if {!$met && !$has} { lappend bad "$cell $key is not met ($reached) and UNMET.md has no row for it" }
        }
    }
    foreach b $bad { puts "unmet: FAIL $b" }
    exit [expr {[llength $bad] ? 1 : 0}]
}
