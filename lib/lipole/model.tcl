# Output dipole and driver models

namespace eval lipole::dipole {
    variable bisection_steps 40
    variable names {vt k theta alpha delta A1 r1 n beta phit}
    variable fitted {vt k theta alpha delta A1 r1 n beta}
    variable boltzmann_over_charge 8.617333262e-5
    variable smallest_drive 1e-12
}

namespace eval lipole::driver {
    namespace export load network levels current resistance path write
    namespace ensemble create
}

# Every value is a magnitude: the pull-up is held as |Vg|, |Vd| and |Id| of
# its own source, so its vt, k, theta and A1 are positive like the pull-down's.

proc lipole::dipole::thermal_voltage {temp} {
    variable boltzmann_over_charge
    return [expr {$boltzmann_over_charge * ($temp + 273.15)}]
}

# Gate overdrive Vg - Vt, smoothed through threshold as
# 2 n phiT ln(1 + exp((Vg - Vt) / (2 n phiT))); n = 0 is the thesis's hard cut-off.
proc lipole::dipole::overdrive {p vg} {
    set excess [expr {$vg - [dict get $p vt]}]
    set n [dict get $p n]
    if {$n == 0.0} { return [expr {max($excess, 0.0)}] }
    set scale [expr {2.0 * $n * [dict get $p phit]}]
    set ratio [expr {$excess / $scale}]
    if {$ratio > 40.0} { return $excess }
    if {$ratio < -40.0} { return [expr {$scale * exp($ratio)}] }
    return [expr {$scale * log(1.0 + exp($ratio))}]
}

# Gate factor of the denominator, 1 + theta u + beta u^2, at a drive u.
proc lipole::dipole::gate_factor {p u} {
    return [expr {1.0 + [dict get $p theta] * $u + [dict get $p beta] * $u * $u}]
}

proc lipole::dipole::resistive_current {p u g vd} {
    dict with p {}
    set denominator [expr {$g + $alpha * $vd}]
    if {$denominator <= 0.0} { return {} }
    return [expr {0.5 * $k * (2.0 * $u - (1.0 + $delta) * $vd) * $vd / $denominator}]
}

proc lipole::dipole::resistive_rd {p u g vd} {
    dict with p {}
    set d [expr {$g + $alpha * $vd}]
    set numerator [expr {2.0 * $g * ($u - $vd * (1.0 + $delta)) - $alpha * (1.0 + $delta) * $vd * $vd}]
    if {$numerator <= 0.0} { return Inf }
    return [expr {2.0 * $d * $d / ($k * $numerator)}]
}

# Slope of the resistive Rd against Vd; +Inf where Rd has no finite value.
proc lipole::dipole::resistive_slope {p u g vd} {
    dict with p {}
    set d [expr {$g + $alpha * $vd}]
    set numerator [expr {2.0 * $g * ($u - $vd * (1.0 + $delta)) - $alpha * (1.0 + $delta) * $vd * $vd}]
    if {$numerator <= 0.0} { return Inf }
    set change [expr {-2.0 * $g * (1.0 + $delta) - 2.0 * $alpha * (1.0 + $delta) * $vd}]
    return [expr {2.0 / $k * (2.0 * $d * $alpha * $numerator - $d * $d * $change)
                  / ($numerator * $numerator)}]
}

proc lipole::dipole::vdsat_theory {p u g} {
    dict with p {}
    set first [expr {1.0 + $delta}]
    set denominator [expr {$first * $g + $alpha * $u}]
    if {$first <= 0.0 || $denominator <= 0.0 || $g <= 0.0} { return {} }
    return [expr {$g * $u / $denominator}]
}

# Saturation point of a gate drive. Vdsat_sim is where the resistive slope of
# Rd meets A1/u^r1: found by bisection, or read from a table of the dipole
# when one is given. A drive under 1 pV is taken as cut off, because it
# carries less than 1e-24 A and its saturation slope would overflow.
proc lipole::dipole::saturation {p vg {table {}}} {
    return [point [values $p] $vg $table]
}

# Parameter values of a dipole in the order of names
proc lipole::dipole::values {p} {
    variable names
    return [lmap name $names {dict get $p $name}]
}

# Saturation point from the parameter values, as a list that reads as the
# dict of saturation. The steps of overdrive, gate_factor, resistive_current
# and resistive_rd are written out with their own expressions, in their own
# order, because the fit takes tens of thousands of points.
proc lipole::dipole::point {values vg table} {
    variable smallest_drive
    lassign $values vt k theta alpha delta A1 r1 n beta phit

    # smooth the overdrive
    set excess [expr {$vg - $vt}]
    if {$n == 0.0} {
        set u [expr {max($excess, 0.0)}]
    } else {
        set scale [expr {2.0 * $n * $phit}]
        set ratio [expr {$excess / $scale}]
        if {$ratio > 40.0} {
            set u $excess
        } elseif {$ratio < -40.0} {
            set u [expr {$scale * exp($ratio)}]
        } else {
            set u [expr {$scale * log(1.0 + exp($ratio))}]
        }
    }
    if {$u <= $smallest_drive} { return {state cutoff} }

    # check the gate factor and the saturation slope
    set g [expr {1.0 + $theta * $u + $beta * $u * $u}]
    if {$k <= 0.0 || $g <= 0.0} { return {state outside} }
    set slope [expr {$A1 / pow($u, $r1)}]
    if {$slope <= 0.0 || $slope == Inf} { return {state outside} }

    # find Vdsat_sim
    if {$table eq {}} {
        set vdsat [search $k $alpha $delta $u $g $slope]
    } else {
        set vdsat [lipole::stack::table_vdsat $table $u]
    }

    # Test for a number rather than for the empty string, because comparing
    # a fresh double as a string first formats it.
    if {![string is double -strict $vdsat]} { return {state outside} }

    # take the current and Rd at Vdsat_sim
    set d [expr {$g + $alpha * $vdsat}]
    set inside [expr {$d > 0.0}]
    if {$inside} {
        set isat [expr {0.5 * $k * (2.0 * $u - (1.0 + $delta) * $vdsat) * $vdsat / $d}]
    }
    set numerator [expr {2.0 * $g * ($u - $vdsat * (1.0 + $delta)) - $alpha * (1.0 + $delta) * $vdsat * $vdsat}]
    if {$numerator <= 0.0} { return {state outside} }
    set rdsat [expr {2.0 * $d * $d / ($k * $numerator)}]
    if {!$inside || $rdsat == Inf || $rdsat <= 0.0} { return {state outside} }
    return [list state on u $u g $g vdsat $vdsat isat $isat rdsat $rdsat slope $slope]
}

# Vdsat_sim of a drive by bisection; empty outside the domain.
proc lipole::dipole::vdsat_bisection {p u} {
    set k [dict get $p k]
    set g [gate_factor $p $u]
    if {$k <= 0.0 || $g <= 0.0} { return {} }
    set slope [expr {[dict get $p A1] / pow($u, [dict get $p r1])}]
    if {$slope <= 0.0 || $slope == Inf} { return {} }
    return [vdsat_search $p $u $g $slope]
}

# Bisection below the theoretical Vdsat.
proc lipole::dipole::vdsat_search {p u g slope} {
    return [search [dict get $p k] [dict get $p alpha] [dict get $p delta] $u $g $slope]
}

# Bisection on plain parameter values, with the steps of vdsat_theory and
# resistive_slope written out. The loop forms its constant factors once and
# takes the factors of two of the slope together as 4/k. Scaling by two and
# swapping the operands of a sum or a product are exact, so every midpoint
# and every decision is the same to the last bit. A fresh value stands first
# wherever it can, because Tcl then reuses its object for the result.
proc lipole::dipole::search {k alpha delta u g slope} {
    variable bisection_steps

    # bound by the theoretical Vdsat
    set e [expr {1.0 + $delta}]
    set denominator [expr {$e * $g + $alpha * $u}]
    if {$e <= 0.0 || $denominator <= 0.0 || $g <= 0.0} { return {} }
    set high [expr {$g * $u / $denominator}]

    # check the slope at 0 V
    set low 0.0
    set d [expr {$g + $alpha * $low}]
    set numerator [expr {2.0 * $g * ($u - $low * $e) - $alpha * $e * $low * $low}]
    if {$numerator <= 0.0} {
        set start Inf
    } else {
        set change [expr {-2.0 * $g * $e - 2.0 * $alpha * $e * $low}]
        set start [expr {2.0 / $k * (2.0 * $d * $alpha * $numerator - $d * $d * $change)
                         / ($numerator * $numerator)}]
    }
    if {$start >= $slope} { return 0.0 }

    # form the constant factors
    set twice_g [expr {2.0 * $g}]
    set alpha_e [expr {$alpha * $e}]
    set g_e [expr {$g * $e}]
    set four_over_k [expr {2.0 * (2.0 / $k)}]

    # Decide most steps without the written slope. Its numerator equals
    # 2 d g (2 alpha u + g e), because the terms in Vd cancel, and N is taken
    # roughly as 2 g u - (2 g e + alpha e Vd) Vd. Within the limits below, and
    # with the rough N at least a tenth of 2 g u + alpha u^2 / e, this slope
    # lies within 1e-13 of the written one. It decides only the steps where it
    # is more than 1e-12 away from the target, and the written N and slope
    # decide the others, which keeps every result the same to the last bit.
    set short [expr {$k > 0.0 && $u > 0.0 && $slope > 0.0 && $slope < Inf && $alpha >= 0.0
        && $alpha * $u <= 100.0 * $g * $e}]
    if {$short} {
        set scale [expr {$four_over_k * $g * (2.0 * $alpha * $u + $g_e)}]
        set rise [expr {$scale * $alpha}]
        set base [expr {$scale * $g}]
        set upper [expr {$slope * (1.0 + 1e-12)}]
        set lower [expr {$slope * (1.0 - 1e-12)}]
        set top [expr {$twice_g * $u}]
        set linear [expr {$twice_g * $e}]
        set floor [expr {0.1 * ($top + $alpha * $u * $u / $e)}]
    }
    for {set step 0} {$step < $bisection_steps} {incr step} {
        set vd [expr {($low + $high) * 0.5}]
        if {$short} {
            set rough [expr {$top - ($alpha_e * $vd + $linear) * $vd}]
            if {$rough >= $floor} {
                set bound [expr {($rise * $vd + $base) / ($rough * $rough)}]
                if {$bound >= $upper} {
                    set high $vd
                    continue
                }
                if {$bound <= $lower} {
                    set low $vd
                    continue
                }
            }
        }

        # take the written slope
        set numerator [expr {($u - $vd * $e) * $twice_g - $alpha_e * $vd * $vd}]
        set d [expr {$alpha * $vd + $g}]
        if {$numerator <= 0.0} {
            set high $vd
        } elseif {($alpha * $d * $numerator + $d * $d * ($alpha_e * $vd + $g_e)) * $four_over_k
                / ($numerator * $numerator) >= $slope} {
            set high $vd
        } else {
            set low $vd
        }
    }
    return [expr {($low + $high) * 0.5}]
}

# Current at one drain voltage of a gate drive's saturation point; an empty
# result means the point lies outside the model's domain.
proc lipole::dipole::current_at {p point vd} {
    switch -- [dict get $point state] {
        cutoff { return 0.0 }
        outside { return {} }
    }
    set vdsat [dict get $point vdsat]

    # take the resistive branch as resistive_current does
    if {$vd <= $vdsat} {
        set denominator [expr {[dict get $point g] + [dict get $p alpha] * $vd}]
        if {$denominator <= 0.0} { return {} }
        return [expr {0.5 * [dict get $p k] * (2.0 * [dict get $point u] - (1.0 + [dict get $p delta]) * $vd)
                      * $vd / $denominator}]
    }
    set slope [dict get $point slope]
    set argument [expr {1.0 + $slope * ($vd - $vdsat) / [dict get $point rdsat]}]
    if {$argument <= 0.0} { return {} }
    return [expr {[dict get $point isat] + log($argument) / $slope}]
}

# Currents of a point from point at a list of drain voltages, each as
# current_at gives it. This proc and sample_currents read the point by
# position, as point builds it.
proc lipole::dipole::point_currents {values point vds} {
    lassign $point key state key u key g key vdsat key isat key rdsat key slope
    switch -- $state {
        cutoff { return [lrepeat [llength $vds] 0.0] }
        outside { return [lrepeat [llength $vds] {}] }
    }
    lassign $values vt k theta alpha delta
    set half_k [expr {0.5 * $k}]
    set twice_u [expr {2.0 * $u}]
    set e [expr {1.0 + $delta}]
    return [lmap vd $vds {
        if {$vd <= $vdsat} {
            set denominator [expr {$g + $alpha * $vd}]
            if {$denominator <= 0.0} { list } else {
                expr {$half_k * ($twice_u - $e * $vd) * $vd / $denominator}
            }
        } else {
            set argument [expr {1.0 + $slope * ($vd - $vdsat) / $rdsat}]
            if {$argument <= 0.0} { list } else { expr {$isat + log($argument) / $slope} }
        }
    }]
}

# Currents at samples that each begin with a gate drive and a drain voltage,
# each as current gives it, from the parameter values.
proc lipole::dipole::sample_currents {values samples} {
    lassign $values vt k theta alpha delta
    set half_k [expr {0.5 * $k}]
    set e [expr {1.0 + $delta}]
    return [lmap sample $samples {
        lassign $sample vg vd
        lassign [point $values $vg {}] key state key u key g key vdsat key isat key rdsat key slope
        if {$state eq "cutoff"} {
            set value 0.0
        } elseif {$state ne "on"} {
            list
        } elseif {$vd <= $vdsat} {
            set denominator [expr {$g + $alpha * $vd}]
            if {$denominator <= 0.0} { list } else {
                expr {$half_k * (2.0 * $u - $e * $vd) * $vd / $denominator}
            }
        } else {
            set argument [expr {1.0 + $slope * ($vd - $vdsat) / $rdsat}]
            if {$argument <= 0.0} { list } else { expr {$isat + log($argument) / $slope} }
        }
    }]
}

proc lipole::dipole::current {p vg vd {table {}}} {
    return [current_at $p [saturation $p $vg $table] $vd]
}

proc lipole::dipole::resistance {p vg vd} {
    set point [saturation $p $vg]
    switch -- [dict get $point state] {
        cutoff { return Inf }
        outside { return {} }
    }
    dict with point {}
    if {$vd <= $vdsat} { return [resistive_rd $p $u $g $vd] }
    return [expr {$rdsat + $slope * ($vd - $vdsat)}]
}

# Region of a point: cut-off, resistive or saturated, or outside the domain.
proc lipole::dipole::region {p vg vd} {
    set point [saturation $p $vg]
    set state [dict get $point state]
    if {$state ne "on"} { return $state }
    return [expr {$vd <= [dict get $point vdsat] ? "resistive" : "saturated"}]
}

proc lipole::dipole::check {p} {
    variable names
    foreach name $names {
        if {![dict exists $p $name]} { error "dipole has no parameter $name" }
        if {![string is double -strict [dict get $p $name]]} {
            error "dipole parameter $name is not a number: [dict get $p $name]"
        }
    }
    if {[dict get $p n] < 0.0} { error "dipole parameter n is negative: [dict get $p n]" }
    if {[dict get $p phit] <= 0.0} { error "dipole parameter phit is not positive: [dict get $p phit]" }
    return $p
}

# Model files

proc lipole::driver::path {corner cell {set fit}} {
    return [lipole::build_dir $set $corner $cell.tcl]
}

proc lipole::driver::write {path model generator} {
    set text "# Generated by $generator; driver model of [dict get $model cell] at [dict get $model corner]\n"
    append text [dict_text $model 0]\n
    lipole::write_file $path $text
}

# Nested dict as indented text, one key a line, so the file reads as a table.
proc lipole::driver::dict_text {value depth} {
    set pad [string repeat "    " $depth]
    set lines {}
    dict for {key item} $value {
        if {[is_nested $key $item]} {
            lappend lines "$pad[list $key] \{"
            lappend lines [dict_text $item [expr {$depth + 1}]]
            lappend lines "$pad\}"
        } else {
            lappend lines "$pad[list $key] [list $item]"
        }
    }
    return [join $lines \n]
}

proc lipole::driver::is_nested {key item} {
    if {$key in {arcs pullup pulldown parameters protocol refined proof protocol_proof refined_proof
            gate_family budget start devices}} {
        return [expr {[llength $item] % 2 == 0 && [llength $item] > 0}]
    }
    return [expr {[string match *->* $key] || [string match *:*-* $key]}]
}

proc lipole::driver::load {path} {
    set lines {}
    foreach line [split [lipole::read_file $path] \n] {
        if {[string index [string trimleft $line] 0] ne "#"} { lappend lines $line }
    }
    set model [join $lines \n]
    if {[catch {dict size $model}] || ![dict exists $model cell] || ![dict exists $model arcs]} {
        error "$path is not a lipole driver model"
    }
    dict for {arc record} [dict get $model arcs] {
        foreach network {pullup pulldown} {
            foreach key {structure devices} {
                if {![dict exists $record $network $key]} {
                    error "$path: arc $arc has no $network $key"
                }
            }
            foreach element [lipole::stack::leaves [dict get $record $network structure]] {
                set name [lipole::stack::name $element]
                if {![dict exists $record $network devices $name parameters]} {
                    error "$path: arc $arc $network has no parameters for device $name"
                }
                lipole::dipole::check [dict get $record $network devices $name parameters]
            }
        }
    }
    return $model
}

# Structure and device dipoles of one network of an arc.
proc lipole::driver::network {model arc network} {
    if {![dict exists $model arcs $arc]} {
        error "[dict get $model cell] has no arc $arc (arcs: [join [dict keys [dict get $model arcs]] {, }])"
    }
    if {$network ni {pullup pulldown}} {
        error "network must be pullup or pulldown, not $network"
    }
    set record [dict get $model arcs $arc $network]
    set devices [dict map {name device} [dict get $record devices] {dict get $device parameters}]
    return [list [dict get $record structure] $devices]
}

# Gate levels of a network: every gate net at vg, unless levels names it.
proc lipole::driver::levels {tree vg levels} {
    set result {}
    foreach element [lipole::stack::leaves $tree] {
        foreach gate [dict get $element gates] {
            dict set result $gate [expr {[dict exists $levels $gate] ? [dict get $levels $gate] : $vg}]
        }
    }
    return $result
}

# Current of one network of an arc, in A, at gate drive vg and drain voltage
# vd, both magnitudes in V from the network's rail; levels may set the drive
# of single gate nets, as a transition moves only one of them.
proc lipole::driver::current {model arc network vg vd {levels {}}} {
    lassign [network $model $arc $network] tree devices
    set value [lipole::stack::current $tree $devices [levels $tree $vg $levels] $vd 0.0]
    if {$value eq {}} {
        error "[dict get $model cell] $arc $network: vg $vg, vd $vd lies outside the model's domain\
            or its composition did not converge"
    }
    return $value
}

# Dynamic resistance dVd/dId of one network, by central differences.
proc lipole::driver::resistance {model arc network vg vd {levels {}}} {
    set step 1e-4
    set high [current $model $arc $network $vg [expr {$vd + $step}] $levels]
    set low [current $model $arc $network $vg [expr {$vd - $step}] $levels]
    if {$high <= $low} { return Inf }
    return [expr {2.0 * $step / ($high - $low)}]
}
