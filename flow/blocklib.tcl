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

# Wall seconds since T0 (clock milliseconds), for the step records.
proc blk_since {t0} { expr {([clock milliseconds] - $t0) / 1000.0} }

# Parse "-key value" options over DEFAULTS (a dict); unknown keys are bad input (exit 2).
proc blk_opts {defaults argv} {
    if {[llength $argv] % 2} { utfa_die "options must be -key value pairs: $argv" }
    foreach {k v} $argv {
        if {![dict exists $defaults $k]} { utfa_die "unknown option $k (known: [dict keys $defaults])" }
        dict set defaults $k $v
    }
    return $defaults
}

# The block: spec `block name`, its sources in blocks/<name>/.
proc blk_name {} { spec block name }
proc blk_src {} { file join $::utfa::root blocks [blk_name] }

# The two netlists of the block and their top modules.
proc blk_netlist {which} {
    set d [blk_src]; set b [blk_name]
    switch -- $which {
        utfa { return [list [file join $d $b.v] $b] }
        kit  { return [list [file join $d ${b}_kit.v] ${b}_kit] }
        default { utfa_die "netlist must be utfa or kit, not '$which'" }
    }
}

# Instances per master of a structural netlist (instances named u_*): a dict master -> count.
proc blk_census {file} {
    set n [dict create]
    foreach {- m} [regexp -all -inline -line {^\s*(\S+)\s+u_\S+\s*\(} [utfa_read $file]] { dict incr n $m }
    return $n
}
proc blk_masters {file} { lsort [dict keys [blk_census $file]] }

# The adder masters: those the two netlists do not share (the Utfa adders and the kit adders
# that stand in for them); every other cell is the same kit cell in both.
proc blk_adders {} {
    set u [blk_masters [lindex [blk_netlist utfa] 0]]
    set k [blk_masters [lindex [blk_netlist kit] 0]]
    concat [lmap m $u { expr {$m in $k ? [continue] : $m} }] [lmap m $k { expr {$m in $u ? [continue] : $m} }]
}

# The block SDC (flow/sdc.tcl write), build/block/<name>.sdc
proc blk_sdc {} { file join $::utfa::build block [blk_name].sdc }

# Committed views of every Utfa cell (the cell list; the Utfa netlist instantiates each):
# EXT lef, v or cdl under cells/CELL/, gds from the build.
proc blk_views {ext} {
    lmap c [utfa_cells] {
        expr {$ext eq "gds" ? [file join $::utfa::build cells $c $c.gds] : [file join $::utfa::root cells $c $c.$ext]}
    }
}

# build/block/<netlist>_<util>; a sweep route (make bench) in build/block/sweep/<netlist>_<util>
proc blk_dir {which util {sweep 0}} {
    file join $::utfa::build block {*}[expr {$sweep ? "sweep" : ""}] ${which}_$util
}

# Magic script lines that read GDS and quit at once, printing "UTFA no top cell", unless it holds a
# cell TOP: `load` of a missing cell makes an empty one, which has no DRC errors and no devices, so
# a gate must not go on to judge it. blk_magic_notop says whether a Magic log LOG shows that stop.
proc blk_magic_gds {gds top} {
    return "gds read [list $gds]
if {\[lsearch -exact \[cellname list allcells\] [list $top]\] < 0} { puts \"UTFA no top cell\"; quit -noprompt }\n"
}
proc blk_magic_notop {log} { regexp -line {^UTFA no top cell$} $log }
