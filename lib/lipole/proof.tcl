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
    set points {}
    foreach supply $supplies {
        set key [format %.2f $supply]
        if {![dict exists $curves $key]} { error "no sweep at $key V to judge" }
        set pairs [point_errors $p $key [dict get $curves $key] [unseen $corner $key]]
        lassign [worst $pairs] share where
        dict set by_supply $key [pct $share]
        lappend all [list $share $where]
        foreach pair $pairs {
            lappend points [list {*}[lindex $pair 1] [format %.4f [expr {100.0 * [lindex $pair 0]}]]]
        }
    }
    lassign [worst $all] share where
    return [dict create worst_pct [pct $share] worst_at $where supplies $by_supply points $points]
}

proc lipole::proof::proof_supplies {corner} {
    return [lsort -real [concat [lipole::corner $corner fit] [lipole::corner $corner validation]]]
}

# Proof of one dipole: the bound's figure and the near-threshold report.
# The points of the proof ({supply vd pct} each) are returned apart from the
# rest, because they go to the error list and not to the model file.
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

# Gate family results: for each gate level, the 101 points {vout current},
# the current positive when the cell sources it.
proc lipole::proof::read_gate {path levels} {
    set rows {}
    foreach row [lipole::run::read_table $path] {
        if {[llength $row] != 4} { error "$path: expected 4 columns, found [llength $row]" }
        lassign $row share gate vout current
        dict lappend rows [format %.2f $gate] [list $vout $current]
    }
    foreach level $levels {
        if {![dict exists $rows $level] || [llength [dict get $rows $level]] != $lipole::sweep_points} {
            error "$path: no full sweep at gate level $level V"
        }
    }
    return $rows
}

# Stage current of the two dipoles together (the pull-up's current less the
# pull-down's) against ngspice, as a share of the larger saturated current of
# the gate level; a point outside a dipole's domain counts as 100%. A stage
# that inverts its gate drives the pull-down with the gate level and the
# pull-up with the supply less it; a stage that follows its gate, the reverse.
proc lipole::proof::stage {pullup pulldown supply rows inverting} {
    set result {}
    dict for {level points} $rows {
        set high [expr {$inverting ? $level : $supply - $level}]
        set up [lipole::dipole::saturation $pullup [expr {$supply - $high}]]
        set down [lipole::dipole::saturation $pulldown $high]
        set isat [expr {max(abs([lindex $points 0 1]), abs([lindex $points end 1]))}]
        if {$isat <= 0.0} { error "no stage current at gate level $level V" }
        set pairs {}
        foreach point $points {
            lassign $point vout current
            set source [lipole::dipole::current_at $pullup $up [expr {$supply - $vout}]]
            set sink [lipole::dipole::current_at $pulldown $down $vout]
            if {$source eq {} || $sink eq {}} {
                set share 1.0
            } else {
                set share [expr {abs($source - $sink - $current) / $isat}]
            }
            lappend pairs [list $share $vout]
        }
        dict set result $level [pct [lindex [worst $pairs] 0]]
    }
    return $result
}

# Worst stage error from the budget's first gate level (the nominal supply
# less 0.25 V) up.
proc lipole::proof::stage_worst {errors corner} {
    set start [expr {[lipole::corner $corner supply] - 0.25 - 1e-9}]
    set pairs {}
    dict for {level pct} $errors {
        if {$level >= $start} { lappend pairs [list $pct $level] }
    }
    return [worst $pairs]
}
