# Proof of the driver model on validation points

namespace eval lipole::proof {
    variable bound_pct 5.0
}

# The greatest of {value label} pairs; the first wins a tie.
proc lipole::proof::worst {pairs} {
    if {![llength $pairs]} { error "no values to pick the worst from" }
    set best {}
    foreach pair $pairs {
        if {[llength $pair] != 2} { error "'$pair' is not a value and a label" }
        set value [lindex $pair 0]
        if {![string is double -strict $value]} { error "'$value' is not a number" }
        if {$best eq {} || $value > [lindex $best 0]} { set best $pair }
    }
    return $best
}

proc lipole::proof::threshold_passes {corner supply} {
    set start $lipole::threshold_start
    set stop [lindex [lsort -real [lipole::corner $corner fit]] 0]
    return [expr {$supply >= $start - 1e-9 && $supply <= $stop + 1e-9}]
}

# Indices of the points of a supply that the fit never read.
proc lipole::proof::unseen {corner supply} {
    set last [expr {$lipole::sweep_points - 1}]
    set fit [lmap value [lipole::corner $corner fit] {format %.2f $value}]
    set indices {}
    for {set index 0} {$index <= $last} {incr index} {
        if {[format %.2f $supply] in $fit} {
            if {$index % 2 == 1} { lappend indices $index }
        } elseif {$index == $last && [threshold_passes $corner $supply]} {
            continue
        } else {
            lappend indices $index
        }
    }
    return $indices
}

# Error of each unseen point as a share of the saturated current at that
# supply; a point outside the model's domain counts as a miss of 100%.
proc lipole::proof::point_errors {p supply curve indices} {
    set isat [lindex $curve end 1]
    if {![string is double -strict $isat] || $isat <= 0.0} {
        error "no saturated current at $supply V"
    }
    set point [lipole::dipole::saturation $p $supply]
    set pairs {}
    foreach index $indices {
        lassign [lindex $curve $index] vd id
        set model [lipole::dipole::current_at $p $point $vd]
        set share [expr {$model eq {} ? 1.0 : abs($model - $id) / $isat}]
        lappend pairs [list $share [list $supply [format %.4f $vd]]]
    }
    return $pairs
}

# Worst error at each supply and over a set of supplies.
proc lipole::proof::judge {p corner curves supplies} {
    set by_supply {}
    set all {}
    foreach supply $supplies {
        set key [format %.2f $supply]
        if {![dict exists $curves $key]} { error "no sweep at $key V to judge" }
        set pairs [point_errors $p $key [dict get $curves $key] [unseen $corner $key]]
        lassign [worst $pairs] share where
        dict set by_supply $key [pct $share]
        lappend all [list $share $where]
    }
    lassign [worst $all] share where
    return [dict create worst_pct [pct $share] worst_at $where supplies $by_supply]
}

proc lipole::proof::proof_supplies {corner} {
    return [lsort -real [concat [lipole::corner $corner fit] [lipole::corner $corner validation]]]
}

# Proof of one dipole: the bound's figure and the near-threshold report.
proc lipole::proof::dipole {p corner curves} {
    set proof [judge $p $corner $curves [proof_supplies $corner]]
    set near [judge $p $corner $curves [lipole::corner $corner near]]
    dict set proof near_pct [dict get $near supplies]
    return $proof
}

proc lipole::proof::pct {share} {
    return [format %.2f [expr {100.0 * $share}]]
}

# Worst figure of a model over its arcs and networks: {pct where}.
proc lipole::proof::model_worst {model {key proof}} {
    set pairs {}
    dict for {arc record} [dict get $model arcs] {
        foreach network {pulldown pullup} {
            set proof [dict get $record $network $key]
            lappend pairs [list [dict get $proof worst_pct] \
                [list $arc $network {*}[dict get $proof worst_at]]]
        }
    }
    return [worst $pairs]
}
