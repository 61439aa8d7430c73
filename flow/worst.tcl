# Characterizer: its Liberty is checked by the independent bench in verify/, which shares no code with it.
# Worst-side-state characterization (function key `side_states worst`), for cells whose every-state
# tables would cost too much (a five-input cell has 80 stimuli). Source after characterize.tcl.
# A screening run measures every stimulus (input, side state) at the datasheet point; from it each
# arc and sense takes, per output edge, the state with the largest delay and the state with the
# largest transition, and each arc, per output edge, the state with the largest internal energy.
# "Largest" is within the Liberty's regen tolerance (spec liberty_regen_rel, and for times
# liberty_regen_abs_ns): many states tie (a side input the arc cannot see changes nothing), and
# among the states that close to the worst the picks share the fewest stimuli (a greedy set
# cover); each table is then the worst of the chosen within that tolerance. Only the picked
# stimuli are tabulated on the grid.

# The timing groups of a worst-state cell: one per (input, output, sense), no `when`, in the order
# of GROUPS (the every-state groups of cell_groups).
proc merge_states {groups} {
    set out [dict create]
    foreach g $groups {
        set k [list [dict get $g input] [dict get $g output] [dict get $g sense]]
        if {![dict exists $out $k]} { dict set out $k [dict create input [lindex $k 0] output [lindex $k 1] sense [lindex $k 2]] }
    }
    dict values $out
}

# Of PAIRS {key value}, the key of the largest value (the first on a tie).
proc argmax {pairs} {
    set best ""
    foreach p $pairs { if {$best eq "" || [lindex $p 1] > [lindex $best 1]} { set best $p } }
    lindex $best 0
}

# Is A within TOL {rel R abs A} below the largest B?
proc near_top {a b tol} { expr {$b - $a <= max([dict get $tol rel] * abs($b), [dict get $tol abs])} }

# The stimulus (input and side state) of group G.
proc stimulus_of {g} { list [dict get $g input] [dict get $g side] }

# What the picks must cover, from the screening SCREEN (gi -> {rise {slew delay trans energy}
# fall {...}} by output edge; GROUPS indexed by gi): {kind in out sense edge} (kind delay, trans)
# and {energy in out - edge} -> {{gi value} ...} over the states.
proc pick_needs {groups screen} {
    set needs [dict create]
    set gi 0
    foreach g $groups {
        lassign [list [dict get $g input] [dict get $g output] [dict get $g sense]] in out sense
        foreach edge {rise fall} {
            lassign [dict get $screen $gi $edge] - d t e
            dict lappend needs [list delay $in $out $sense $edge] [list $gi $d]
            dict lappend needs [list trans $in $out $sense $edge] [list $gi $t]
            dict lappend needs [list energy $in $out - $edge] [list $gi $e]
        }
        incr gi
    }
    return $needs
}

# The fewest stimuli (greedy set cover, first in group order on a tie) such that every need has a
# state within its tolerance of its largest value: per need its candidates {gi ...}, and the
# chosen stimuli.
proc pick_cover {groups needs ttol etol} {
    set cand [dict create]
    dict for {k vs} $needs {
        set top [tcl::mathfunc::max {*}[lmap v $vs { lindex $v 1 }]]
        set tol [expr {[lindex $k 0] eq "energy" ? $etol : $ttol}]
        dict set cand $k [lmap v $vs { if {[near_top [lindex $v 1] $top $tol]} { lindex $v 0 } else continue }]
    }
    set open [dict keys $cand]; set chosen {}
    while {[llength $open]} {
        set count [dict create]
        foreach g $groups { dict set count [stimulus_of $g] 0 }
        foreach k $open { foreach gi [dict get $cand $k] { dict incr count [stimulus_of [lindex $groups $gi]] } }
        set best [argmax [lmap {s n} $count { list $s $n }]]
        # every open need has a candidate, so the best stimulus covers one at least; one that
        # covers none would be chosen again and again
        if {[dict get $count $best] < 1} { error "pick_cover: no stimulus covers the open needs [lrange $open 0 2]" }
        lappend chosen $best
        set open [lmap k $open {
            if {$best in [lmap gi [dict get $cand $k] { stimulus_of [lindex $groups $gi] }]} continue
            set k
        }]
    }
    list $cand $chosen
}

# Picks from the screening SCREEN: per need, of the stimuli pick_cover chose, the state with the
# largest value among its candidates, i.e. the worst state within the tolerance (TTOL for delay
# and transition, ETOL for energy: {rel abs}), shared with other needs where it can be. Returns
# {timing {{in out sense} {rise {delay gi trans gi} fall ...}} power {{in out} {rise gi fall gi}}}.
proc worst_picks {groups screen ttol etol} {
    set needs [pick_needs $groups $screen]
    lassign [pick_cover $groups $needs $ttol $etol] cand chosen
    set picks [dict create timing {} power {}]
    dict for {k vs} $needs {
        lassign $k kind in out sense edge
        set gi [argmax [lmap v $vs {
            if {[lindex $v 0] ni [dict get $cand $k] || [stimulus_of [lindex $groups [lindex $v 0]]] ni $chosen} continue
            set v }]]
        if {$kind eq "energy"} { dict set picks power [list $in $out] $edge $gi; continue }
        dict set picks timing [list $in $out $sense] $edge $kind $gi
    }
    return $picks
}

# The group indices PICKS names, and every other group of the same stimuli (one transient
# measures every output its edge switches), in group order.
proc picked_groups {groups picks} {
    set gis {}
    dict for {k e} [dict get $picks timing] { dict for {edge p} $e { lappend gis {*}[dict values $p] } }
    dict for {k e} [dict get $picks power] { lappend gis {*}[dict values $e] }
    set st [lsort -unique [lmap gi $gis { stimulus_of [lindex $groups $gi] }]]
    set out {}; set gi 0
    foreach g $groups {
        if {[stimulus_of $g] in $st} { lappend out $gi }
        incr gi
    }
    return $out
}

# The Liberty groups from the tables of the picked states. TABS: gi -> group with its tables (those
# of picked_groups). Returns {timing power}: timing groups (merge_states, with cell_* and
# *_transition tables) and per (input, output) {input output rise_power fall_power}; each has
# `from`: table kind -> the side state (Liberty `when` form) it came from.
proc worst_groups {groups picks tabs} {
    set timing {}
    foreach g [merge_states $groups] {
        set p [dict get $picks timing [list [dict get $g input] [dict get $g output] [dict get $g sense]]]
        foreach edge {rise fall} {
            foreach kind [list cell_$edge ${edge}_transition] which {delay trans} {
                set t [dict get $tabs [dict get $p $edge $which]]
                dict set g $kind [dict get $t $kind]
                dict set g from $kind [state_when [dict get $t side]]
            }
        }
        lappend timing $g
    }
    set power {}
    dict for {k p} [dict get $picks power] {
        set e [dict create input [lindex $k 0] output [lindex $k 1]]
        foreach edge {rise fall} {
            set t [dict get $tabs [dict get $p $edge]]
            dict set e ${edge}_power [dict get $t ${edge}_power]
            dict set e from ${edge}_power [state_when [dict get $t side]]
        }
        lappend power $e
    }
    return [list $timing $power]
}

# Input capacitance from the screening: per input and input edge, |pin charge| / VDD (pF), the
# largest over every side state at the datasheet slew and load (PINS of char_points, key gi,si,ci).
proc screen_caps {groups pins si ci vdd} {
    set caps [dict create]
    set gi 0
    foreach g $groups {
        set in [dict get $g input]
        foreach edge {rise fall} qi {2 3} {
            set c [expr {abs([lindex [dict get $pins $gi,$si,$ci] $qi]) / $vdd * 1e12}]
            if {![dict exists $caps $in $edge] || $c > [dict get $caps $in $edge]} { dict set caps $in $edge $c }
        }
        incr gi
    }
    return $caps
}
