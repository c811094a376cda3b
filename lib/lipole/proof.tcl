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

# The threshold family holds the point Vd = Vg of every supply from the hold
# level to the lower fit supply, so the fit has read that point.
proc lipole::proof::threshold_passes {corner supply} {
    set start $lipole::threshold_hold
    set stop [lindex [lsort -real [lipole::corner $corner fit]] 0]
    return [expr {$supply >= $start - 1e-9 && $supply <= $stop + 1e-9}]
}

# Indices of the points of a supply that the fit never read.
proc lipole::proof::unseen {corner supply} {
    set last [expr {$lipole::sweep_points - 1}]
    set fit [lmap value [lipole::corner $corner fit] {format %.2f $value}]
    set read [expr {[format %.2f $supply] in $fit}]
    set passes [expr {!$read && [threshold_passes $corner $supply]}]
    set indices {}
    for {set index 0} {$index <= $last} {incr index} {
        if {$read} {
            if {$index % 2 == 1} { lappend indices $index }
        } elseif {$index == $last && $passes} {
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
    set values [lipole::dipole::values $p]
    set point [lipole::dipole::point $values $supply {}]
    set samples [lmap index $indices {lindex $curve $index}]
    set models [lipole::dipole::point_currents $values $point [lmap sample $samples {lindex $sample 0}]]
    set pairs {}
    foreach sample $samples model $models {
        lassign $sample vd id
        set share [expr {[string is double -strict $model] ? abs($model - $id) / $isat : 1.0}]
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

proc lipole::proof::pct {share} {
    return [format %.2f [expr {100.0 * $share}]]
}

# Worst figure of a model over its arcs and networks, first stages
# included: {pct where}.
proc lipole::proof::model_worst {model {key proof}} {
    set pairs {}
    dict for {arc record} [dict get $model arcs] {
        foreach network {pulldown pullup} {
            set proof [dict get $record $network $key]
            lappend pairs [list [dict get $proof worst_pct] \
                [list $arc $network {*}[dict get $proof worst_at]]]
            if {[dict exists $record first $network $key]} {
                set proof [dict get $record first $network $key]
                lappend pairs [list [dict get $proof worst_pct] \
                    [list $arc/first $network {*}[dict get $proof worst_at]]]
            }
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

# An error as a percentage of a current: 100.00 outside the domain, empty
# where the current is zero.
proc lipole::proof::share {error current} {
    if {$error == Inf} { return 100.00 }
    if {$current <= 0.0} { return {} }
    return [pct [expr {$error / $current}]]
}

# Worst stage error of each edge over the levels whose turning-on network
# (the pull-down for a falling output, the pull-up for a rising one) has at
# least the drive that the slowest edge reaches during the output swing:
# {fall {pct level} rise {pct level}}.
proc lipole::proof::stage_worst {errors starts} {
    set result {}
    foreach edge {fall rise} network {down up} {
        set start [dict get $starts $edge]
        set pairs {}
        dict for {level record} $errors {
            if {[dict get $record $network] >= $start - 1e-9 && [dict get $record $edge] ne {}} {
                lappend pairs [list [dict get $record $edge] $level]
            }
        }
        dict set result $edge [worst $pairs]
    }
    return $result
}

# Lowest drive of the turning-on network while the output swings between
# the slew thresholds, from a transient of the slowest table edge: rows of
# {time input gate output}. The drive is the pull-down's (the stage's high
# level) on a falling output and the pull-up's on a rising one.
proc lipole::proof::swing_drive {rows edge supply inverting} {
    lassign $lipole::slew_shares lower upper
    if {$edge eq "fall"} {
        set first [expr {$upper * $supply}]
        set last [expr {$lower * $supply}]
    } else {
        set first [expr {$lower * $supply}]
        set last [expr {$upper * $supply}]
    }
    set sign [expr {$edge eq "fall" ? -1.0 : 1.0}]
    set lowest {}
    set previous {}
    set inside 0
    foreach row $rows {
        if {[llength $row] != 4} { error "'$row' is not a time, an input, a gate and an output" }
        foreach value $row {
            if {![string is double -strict $value]} { error "'$value' is not a number" }
        }
        lassign $row time input gate output
        if {$previous eq {} && $sign * ($output - $first) >= 0.0} {
            error "the output starts at [format %.3f $output] V, already past [format %.3f $first] V"
        }
        set high [expr {$inverting ? $gate : $supply - $gate}]
        set drive [expr {$edge eq "fall" ? $high : $supply - $high}]
        if {!$inside && $sign * ($output - $first) >= 0.0} {
            set inside 1
            if {$previous ne {}} {
                lassign $previous drive0 output0
                set part [expr {($first - $output0) / ($output - $output0)}]
                set lowest [expr {$drive0 + $part * ($drive - $drive0)}]
            }
        }
        if {$inside} {
            if {$lowest eq {} || $drive < $lowest} { set lowest $drive }
            if {$sign * ($output - $last) >= 0.0} {
                return [format %.4f $lowest]
            }
        }
        set previous [list $drive $output]
    }
    error "the output does not swing from [format %.3f $first] V to [format %.3f $last] V"
}

# Proof of a composed network on the network's own supply family, which no
# device fit read, so every point of every proof supply is judged; the
# near-threshold supplies are reported beside it. Every gate of the network
# is at the supply, as in that family.
proc lipole::proof::composed {tree devices corner curves} {
    set gates {}
    foreach element [lipole::stack::leaves $tree] { lappend gates {*}[dict get $element gates] }
    set gates [lsort -unique $gates]
    set result {}
    set points {}
    foreach {kind supplies} [list proof [proof_supplies $corner] near [lipole::corner $corner near]] {
        set by_supply {}
        set all {}
        foreach supply $supplies {
            set key [format %.2f $supply]
            if {![dict exists $curves $key]} { error "no sweep at $key V to judge" }
            set curve [dict get $curves $key]
            set isat [lindex $curve end 1]
            if {![string is double -strict $isat] || $isat <= 0.0} { error "no saturated current at $key V" }
            set levels {}
            foreach gate $gates { dict set levels $gate $supply }
            set pairs {}
            foreach sample $curve {
                lassign $sample vd id
                set model [lipole::stack::current $tree $devices $levels $vd 0.0]
                set share [expr {$model eq {} ? 1.0 : abs($model - $id) / $isat}]
                lappend pairs [list $share [list $key [format %.4f $vd]]]
                if {$kind eq "proof"} {
                    lappend points [list $key [format %.4f $vd] [format %.4f [expr {100.0 * $share}]]]
                }
            }
            lassign [worst $pairs] share where
            dict set by_supply $key [pct $share]
            lappend all [list $share $where]
        }
        if {$kind eq "proof"} {
            lassign [worst $all] share where
            dict set result worst_pct [pct $share]
            dict set result worst_at $where
            dict set result supplies $by_supply
        } else {
            dict set result near_pct $by_supply
        }
    }
    dict set result points $points
    return $result
}

# Stage current of two composed networks (each {tree devices}) on the gate
# family, the pull-up's current less the pull-down's, against ngspice. The
# stage's gate net is at the level and every other gate net at its held
# voltage (net to volts); the pull-up's drives are taken from the supply. A
# stage that inverts its gate gives the pull-down the level as its drive.
# Each level gives the worst error as a share of the larger saturated current
# of the level (pct), and as a share of each network's own saturated current
# (fall for the pull-down, read at an output at the supply; rise for the
# pull-up, at 0 V), with the drives of both networks (down, up). A point
# outside a dipole's domain or a composition that does not converge counts
# as 100%; a network with no saturated current has no share.
proc lipole::proof::stage_composed {pullup pulldown supply rows gate held inverting} {
    lassign $pullup up_tree up_devices
    lassign $pulldown down_tree down_devices
    set result {}
    dict for {level points} $rows {
        set absolute [dict replace $held $gate $level]
        set down_levels $absolute
        set up_levels [dict map {net volts} $absolute {expr {$supply - $volts}}]
        set high [expr {$inverting ? $level : $supply - $level}]
        set rise [expr {abs([lindex $points 0 1])}]
        set fall [expr {abs([lindex $points end 1])}]
        set isat [expr {max($rise, $fall)}]
        if {$isat <= 0.0} { error "no stage current at gate level $level V" }
        set worst 0.0
        foreach point $points {
            lassign $point vout current
            set source [lipole::stack::current $up_tree $up_devices $up_levels [expr {$supply - $vout}] 0.0]
            set sink [lipole::stack::current $down_tree $down_devices $down_levels $vout 0.0]
            if {$source eq {} || $sink eq {}} {
                set worst Inf
                break
            }
            set worst [expr {max($worst, abs($source - $sink - $current))}]
        }
        dict set result $level [dict create pct [share $worst $isat] \
            fall [share $worst $fall] rise [share $worst $rise] \
            down [format %.4f $high] up [format %.4f [expr {$supply - $high}]]]
    }
    return $result
}
