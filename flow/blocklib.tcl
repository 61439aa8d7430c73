# Helpers shared by the block jobs (blocksim, route, sta, rowaudit, blockdrc, blocklvs).
source [file join [file dirname [info script]] common.tcl]

# Run a command with stdout+stderr to LOG; error with the log's tail on a non-zero exit.
# (Like utfa_run, but keeps exec's own message; written when utfa_run still had its redirections
# in an order Tcl rejects.)
proc blk_run {log args} {
    if {[catch {exec -ignorestderr {*}$args < /dev/null > $log 2>@1} err]} {
        set t [expr {[file exists $log] ? [utfa_read $log] : ""}]
        error "[lindex $args 0] failed (log $log): $err [string range $t end-1500 end]"
    }
}

# Parse "-key value" options over DEFAULTS (a dict); unknown keys are bad input (exit 2).
proc blk_opts {defaults argv} {
    if {[llength $argv] % 2} { utfa_die "options must be -key value pairs: $argv" }
    foreach {k v} $argv {
        if {![dict exists $defaults $k]} { utfa_die "unknown option $k (known: [dict keys $defaults])" }
        dict set defaults $k $v
    }
    return $defaults
}

# The two netlists of the block and their top modules.
proc blk_netlist {which} {
    set d [file join $::utfa::root blocks utfa_mac4]
    switch -- $which {
        utfa { return [list [file join $d utfa_mac4.v] utfa_mac4] }
        kit  { return [list [file join $d utfa_mac4_kit.v] utfa_mac4_kit] }
        default { utfa_die "netlist must be utfa or kit, not '$which'" }
    }
}

# Committed views of every Utfa cell (the cell list; the Utfa netlist instantiates each):
# EXT lef, v or cdl under cells/CELL/, gds from the build.
proc blk_views {ext} {
    lmap c [utfa_cells] {
        expr {$ext eq "gds" ? [file join $::utfa::build cells $c $c.gds] : [file join $::utfa::root cells $c $c.$ext]}
    }
}

# build/block/<netlist>_<util>
proc blk_dir {which util} { return [file join $::utfa::build block ${which}_$util] }
