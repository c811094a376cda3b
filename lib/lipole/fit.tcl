# Fit of the output dipole

package require math::linearalgebra

namespace eval lipole::fit {
    variable pass_limit 20
    variable stop_share 0.01
    variable refine_passes 200
    variable damping_tries 40
    variable subthreshold_points 4
    variable n_range {1.0 2.0}
    variable measured
}

# Supply family results: for each supply, the 101 points of the sweep indexed
# by |Vd| as a share of the supply, each {vd id} in magnitudes.
proc lipole::fit::read_sweep {path network supplies} {
    set curves {}
    foreach row [lipole::run::read_table $path] {
        if {[llength $row] != 4} { error "$path: expected 4 columns, found [llength $row]" }
        lassign $row share vdd vout current
        set supply [format %.2f $vdd]
        set index [expr {round($share * 100)}]
        if {$network eq "pulldown"} {
            set vd $vout
            set id [expr {-$current}]
        } else {
            set index [expr {100 - $index}]
            set vd [expr {$vdd - $vout}]
            set id $current
        }
        dict set curves $supply $index [list $vd $id]
    }
    return [curves_of $path $curves $supplies]
}

# Curves of the given supplies in sweep order, every point present.
proc lipole::fit::curves_of {path curves supplies} {
    set result {}
    foreach supply $supplies {
        set key [format %.2f $supply]
        if {![dict exists $curves $key]} { error "$path holds no sweep at $key V" }
        set points {}
        for {set index 0} {$index < $lipole::sweep_points} {incr index} {
            if {![dict exists $curves $key $index]} {
                error "$path: sweep at $key V lacks point $index"
            }
            lappend points [dict get $curves $key $index]
        }
        dict set result $key $points
    }
    return $result
}

# Threshold family results: {vg vd id} in magnitudes, the current read at
# the network's own rail.
proc lipole::fit::read_threshold {path network} {
    set points {}
    foreach row [lipole::run::read_table $path] {
        if {[llength $row] != 4} { error "$path: expected 4 columns, found [llength $row]" }
        lassign $row sweep vdd vout current
        set vd [expr {$network eq "pulldown" ? $vout : $vdd - $vout}]
        lappend points [list $vdd $vd $current]
    }
    if {[llength $points] < 3} { error "$path: threshold family has [llength $points] points" }
    return $points
}

proc lipole::fit::even {points} {
    set result {}
    for {set index 0} {$index < [llength $points]} {incr index 2} {
        lappend result [lindex $points $index]
    }
    return $result
}

# Straight line through points by least squares: {slope intercept}.
proc lipole::fit::line {points} {
    set count [llength $points]
    if {$count < 2} { error "a straight line needs two points, not $count" }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set xs [lmap point $points {lindex $point 0}]
    if {[tcl::mathfunc::min {*}$xs] == [tcl::mathfunc::max {*}$xs]} {
        error "a straight line needs two distinct abscissas"
    }
    set determinant [expr {$count * $sxx - $sx * $sx}]
    set slope [expr {($count * $sxy - $sx * $sy) / $determinant}]
    return [list $slope [expr {($sy - $slope * $sx) / $count}]]
}

proc lipole::fit::interpolate {points x} {
    set previous [lindex $points 0]
    if {$x < [lindex $previous 0]} { error "$x lies below the curve's first point" }
    foreach point [lrange $points 1 end] {
        lassign $previous x0 y0
        lassign $point x1 y1
        if {$x <= $x1} {
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
        set previous $point
    }
    if {$x == [lindex $previous 0]} { return [lindex $previous 1] }
    error "$x lies beyond the curve's last point"
}

# Step 1: Vt is where the straight line through sqrt(Idsat) crosses zero, fitted
# over the points in strong inversion (sqrt(Idsat) at least half its largest value).
proc lipole::fit::strong_inversion {threshold} {
    set largest 0.0
    foreach point $threshold {
        set largest [expr {max($largest, [lindex $point 2])}]
    }
    if {$largest <= 0.0} { error "the threshold family carries no current" }
    set strong {}
    foreach point $threshold {
        if {[lindex $point 2] >= 0.25 * $largest} { lappend strong $point }
    }
    return $strong
}

proc lipole::fit::threshold_voltage {threshold} {
    set roots [lmap point [strong_inversion $threshold] {
        list [lindex $point 0] [expr {sqrt([lindex $point 2])}]
    }]
    lassign [line $roots] slope intercept
    if {$slope <= 0.0} { error "sqrt(Idsat) does not rise with the gate voltage" }
    return [expr {-$intercept / $slope}]
}

# Step 2: n from the steepest slope of ln Id against Vg below Vt. Two
# neighbouring points are paired only when both hold the drain at the gate or
# both hold it apart, because the family changes its drain voltage at one level.
proc lipole::fit::slope_factor {threshold vt phit} {
    variable subthreshold_points
    set below {}
    foreach point $threshold {
        lassign $point vg vd id
        if {$vg < $vt && $id > 0.0} { lappend below $point }
    }
    if {[llength $below] < $subthreshold_points} {
        error "the threshold family holds [llength $below] points below Vt = [format %.4f $vt] V,\
            fewer than the $subthreshold_points that the n step needs"
    }
    set steepest 0.0
    foreach first [lrange $below 0 end-1] second [lrange $below 1 end] {
        lassign $first vg1 vd1 id1
        lassign $second vg2 vd2 id2
        if {(abs($vd1 - $vg1) > 1e-3) != (abs($vd2 - $vg2) > 1e-3)} continue
        set slope [expr {(log($id2) - log($id1)) / ($vg2 - $vg1)}]
        set steepest [expr {max($steepest, $slope)}]
    }
    if {$steepest <= 0.0} { error "ln Id does not rise with the gate voltage below Vt" }
    return [expr {1.0 / ($phit * $steepest)}]
}

# Smoothed overdrive of each supply for the protocol's steps.
proc lipole::fit::drive {vt n phit vg} {
    return [lipole::dipole::overdrive [dict create vt $vt n $n phit $phit] $vg]
}

# Step 3: Rd(0) = 1/(k u) + theta/k at the two fit supplies, u the overdrive.
proc lipole::fit::k_theta {curves drives} {
    set points {}
    dict for {supply curve} $curves {
        lassign [lindex $curve 0] v0 i0
        lassign [lindex $curve 1] v1 i1
        lassign [lindex $curve 2] v2 i2
        set conductance [expr {(-3.0 * $i0 + 4.0 * $i1 - $i2) / ($v2 - $v0)}]
        if {$conductance <= 0.0} { error "Rd(0) at $supply V is not positive" }
        lappend points [list [expr {1.0 / [dict get $drives $supply]}] [expr {1.0 / $conductance}]]
    }
    lassign [line $points] slope intercept
    if {$slope <= 0.0} { error "Rd(0) does not fall with the gate drive" }
    set k [expr {1.0 / $slope}]
    return [list $k [expr {$intercept * $k}]]
}

# Step 4: alpha and delta by successive approximation of the two saturation
# voltages, stopped when both move by less than 1%.
proc lipole::fit::alpha_delta {curves drives k theta} {
    variable pass_limit
    variable stop_share
    lassign [dict keys $curves] supply1 supply2
    set u1 [dict get $drives $supply1]
    set u2 [dict get $drives $supply2]
    set vd1 $u1
    set vd2 $u2
    for {set pass 1} {$pass <= $pass_limit} {incr pass} {
        set i1 [interpolate [dict get $curves $supply1] $vd1]
        set i2 [interpolate [dict get $curves $supply2] $vd2]
        set a [expr {($u1 - $u2) * $i1 * $i2 / (($u2 * $i1 - $u1 * $i2) * $u1 * $u2)}]
        set b [expr {(1.0 - ($u2 / $u1) ** 2 * $i1 / $i2) / ($u2 * (($u2 / $u1) * $i1 / $i2 - 1.0))}]
        set alpha [expr {$k * ($b - $theta) / (2.0 * $a)}]
        set delta [expr {($k - 2.0 * $a) / (2.0 * $a)}]
        set p [dict create theta $theta alpha $alpha delta $delta]
        set next1 [lipole::dipole::vdsat_theory $p $u1 [expr {1.0 + $theta * $u1}]]
        set next2 [lipole::dipole::vdsat_theory $p $u2 [expr {1.0 + $theta * $u2}]]
        if {$next1 eq {} || $next2 eq {} || $next1 <= 0.0 || $next2 <= 0.0} {
            error "alpha and delta give no saturation voltage at pass $pass"
        }

        # Read the current at the supply when a saturation voltage passes it,
        # because the sweep ends there and the curve is flat by then.
        set next1 [expr {min($next1, double($supply1))}]
        set next2 [expr {min($next2, double($supply2))}]
        set moved [expr {max(abs($next1 - $vd1) / $next1, abs($next2 - $vd2) / $next2)}]
        set vd1 $next1
        set vd2 $next2
        if {$moved < $stop_share} {
            return [list $alpha $delta $pass [dict create $supply1 $vd1 $supply2 $vd2]]
        }
    }
    error "alpha and delta did not settle within $pass_limit passes"
}

# Step 5: A1 and r1 from the slope of Rd in saturation at the two fit supplies.
# The slope is taken over the inner fit points above the saturation voltage,
# or over the last three when fewer lie above it (a wide driver whose output
# wiring keeps it resistive almost to the supply).
proc lipole::fit::a1_r1 {curves drives vdsats} {
    set points {}
    dict for {supply curve} $curves {
        set vdsat [dict get $vdsats $supply]
        set rd {}
        for {set index 1} {$index < [llength $curve] - 1} {incr index} {
            lassign [lindex $curve [expr {$index - 1}]] v0 i0
            lassign [lindex $curve [expr {$index + 1}]] v1 i1
            if {$i1 <= $i0} { error "current does not rise with Vd at $supply V" }
            lappend rd [list [lindex $curve $index 0] [expr {($v1 - $v0) / ($i1 - $i0)}]]
        }
        set saturated [lmap point $rd {expr {[lindex $point 0] >= $vdsat ? $point : [continue]}}]
        if {[llength $saturated] < 3} { set saturated [lrange $rd end-2 end] }
        set slope [lindex [line $saturated] 0]
        if {$slope <= 0.0} { error "Rd does not grow in saturation at $supply V" }
        lappend points [list [expr {log([dict get $drives $supply])}] [expr {log($slope)}]]
    }
    lassign [line $points] slope intercept
    return [list [expr {exp($intercept)}] [expr {-$slope}]]
}

proc lipole::fit::protocol {curves threshold phit} {
    if {[dict size $curves] != 2} { error "the protocol needs exactly two fit supplies" }
    set vt [threshold_voltage $threshold]
    set n [slope_factor $threshold $vt $phit]
    set drives {}
    foreach supply [dict keys $curves] {
        set u [drive $vt $n $phit $supply]
        if {$u <= 0.0} { error "no gate drive at the fit supply $supply V (Vt [format %.4f $vt] V)" }
        dict set drives $supply $u
    }
    lassign [k_theta $curves $drives] k theta
    lassign [alpha_delta $curves $drives $k $theta] alpha delta passes vdsats
    lassign [a1_r1 $curves $drives $vdsats] A1 r1
    set p [dict create vt $vt k $k theta $theta alpha $alpha delta $delta A1 $A1 r1 $r1 \
        n $n beta 0.0 phit $phit]
    return [list $p $passes]
}

# Current errors on fit points, as shares of the saturated current of each supply.
proc lipole::fit::current_residuals {p curves} {
    return [lindex [all_residuals $p $curves {}] 0]
}

# Residuals of the refinement: the current errors, at every inner fit point
# the logarithm of the ratio of the model's Rd to the measured Rd (both by
# central differences over the fit points), and the threshold family's
# currents as shares of the lower fit supply's saturated current.
proc lipole::fit::residuals {p curves threshold} {
    return [concat {*}[all_residuals $p $curves $threshold]]
}

proc lipole::fit::all_residuals {p curves threshold} {
    set values [lipole::dipole::values $p]
    set currents {}
    set resistances {}

    # A model current is a number or empty, and is tested as a number,
    # because comparing a fresh double as a string first formats it.
    foreach {supply vds ids isat rises} [measured $curves] {
        set point [lipole::dipole::point $values $supply {}]
        set model [lipole::dipole::point_currents $values $point $vds]
        foreach value $model id $ids {
            lappend currents [expr {[string is double -strict $value] ? ($value - $id) / $isat : 1.0}]
        }

        # compare Rd by central differences
        if {![llength $rises]} continue
        foreach m0 [lrange $model 0 end-2] m1 [lrange $model 2 end] rise $rises {
            if {![string is double -strict $m0] || ![string is double -strict $m1] || $m1 <= $m0} {
                lappend resistances 1.0
            } else {
                lappend resistances [expr {log($rise / ($m1 - $m0))}]
            }
        }
    }

    # compare the threshold family
    set thresholds {}
    if {[llength $threshold]} {
        set lower [lindex [lsort -real [dict keys $curves]] 0]
        set isat [lindex [dict get $curves $lower] end 1]
        foreach sample $threshold value [lipole::dipole::sample_currents $values $threshold] {
            set id [lindex $sample 2]
            lappend thresholds [expr {[string is double -strict $value] ? ($value - $id) / $isat : 1.0}]
        }
    }
    return [list $currents $resistances $thresholds]
}

# Sweep figures that the residuals read, for each supply: the supply, the
# drain voltages, the currents, the saturated current and the rise of the
# current over each pair of next-but-one points. The figures of the last
# curves are kept, because the refinement passes the same curves every time.
proc lipole::fit::measured {curves} {
    variable measured
    if {[info exists measured] && [lindex $measured 0] eq $curves} { return [lindex $measured 1] }
    set result {}
    dict for {supply curve} $curves {
        set vds {}
        set ids {}
        foreach sample $curve {
            lassign $sample vd id
            lappend vds $vd
            lappend ids $id
        }
        set rises {}
        if {[llength $curve] >= 3} {
            foreach before [lrange $curve 0 end-2] after [lrange $curve 2 end] {
                lassign $before v0 i0
                lassign $after v1 i1
                if {$i1 <= $i0} {
                    error "measured current does not rise with Vd at $supply V, [lipole::fmt $v0 4] V"
                }
                lappend rises [expr {$i1 - $i0}]
            }
        }
        lappend result $supply $vds $ids [lindex $curve end 1] $rises
    }
    set measured [list $curves $result]
    return $result
}

proc lipole::fit::cost {residuals} {
    set sum 0.0
    foreach value $residuals { set sum [expr {$sum + $value * $value}] }
    return $sum
}

proc lipole::fit::worst_share {residuals} {
    set worst 0.0
    foreach value $residuals { set worst [expr {max($worst, abs($value))}] }
    return $worst
}

proc lipole::fit::vector_dict {values phit} {
    set p {}
    foreach name $lipole::dipole::fitted value $values { dict set p $name $value }
    dict set p phit $phit
    return $p
}

# Keep n within its range, and theta and beta at or above 0: the
# refinement's only bounds.
proc lipole::fit::project {values} {
    variable n_range
    lassign $n_range lowest highest
    set n [lsearch -exact $lipole::dipole::fitted n]
    lset values $n [expr {min(max([lindex $values $n], $lowest), $highest)}]
    foreach name {theta beta} {
        set index [lsearch -exact $lipole::dipole::fitted $name]
        lset values $index [expr {max([lindex $values $index], 0.0)}]
    }
    return $values
}

# Indices of the bounded parameters that sit on a bound while the descent
# direction (the negative gradient of the cost) points past it.
proc lipole::fit::held {values descent} {
    variable n_range
    lassign $n_range lowest highest
    set held {}
    set n [lsearch -exact $lipole::dipole::fitted n]
    if {([lindex $values $n] <= $lowest && [lindex $descent $n] < 0.0)
            || ([lindex $values $n] >= $highest && [lindex $descent $n] > 0.0)} {
        lappend held $n
    }
    foreach name {theta beta} {
        set index [lsearch -exact $lipole::dipole::fitted $name]
        if {[lindex $values $index] <= 0.0 && [lindex $descent $index] < 0.0} { lappend held $index }
    }
    return $held
}

# Bounds that a refined dipole sits on: n at either end of its range, theta
# or beta held at 0.
proc lipole::fit::limits {p} {
    variable n_range
    set on {}
    lassign $n_range lowest highest
    if {[dict get $p n] <= $lowest} { lappend on "n at $lowest" }
    if {[dict get $p n] >= $highest} { lappend on "n at $highest" }
    foreach name {theta beta} {
        if {[dict get $p $name] <= 0.0} { lappend on "$name held at 0" }
    }
    return $on
}

# Least-squares refinement (Levenberg-Marquardt) on the same fit points, with
# a pass limit; it stops early once a pass gains less than 1e-10 of the cost.
# Every trial step is projected into the bounds of n, theta and beta.
proc lipole::fit::refine {p curves threshold} {
    variable refine_passes
    variable damping_tries
    set phit [dict get $p phit]
    dict set p beta 0.0
    set x [project [lmap name $lipole::dipole::fitted {dict get $p $name}]]
    set r [residuals [vector_dict $x $phit] $curves $threshold]
    set c [cost $r]
    set lambda 1e-3
    set passes 0
    for {set pass 1} {$pass <= $refine_passes} {incr pass} {
        set passes $pass

        # build the Jacobian by forward differences
        set columns {}
        for {set index 0} {$index < [llength $x]} {incr index} {
            set value [lindex $x $index]
            set h [expr {1e-6 * max(abs($value), 1e-3)}]
            set shifted [lreplace $x $index $index [expr {$value + $h}]]
            set rh [residuals [vector_dict $shifted $phit] $curves $threshold]
            lappend columns [lmap a $rh b $r {expr {($a - $b) / $h}}]
        }
        set count [llength $x]

        # form the normal matrix from its upper triangle
        set normal [lrepeat $count [lrepeat $count 0.0]]
        set gradient {}
        for {set i 0} {$i < $count} {incr i} {
            set column [lindex $columns $i]
            for {set j $i} {$j < $count} {incr j} {
                set sum 0.0
                foreach a $column b [lindex $columns $j] { set sum [expr {$a * $b + $sum}] }
                lset normal $i $j $sum
                lset normal $j $i $sum
            }
            set sum 0.0
            foreach a $column b $r { set sum [expr {$a * $b + $sum}] }
            lappend gradient [expr {-$sum}]
        }
        set largest 0.0
        for {set i 0} {$i < $count} {incr i} { set largest [expr {max($largest, [lindex $normal $i $i])}] }

        # hold a bounded parameter where the descent pushes it past its bound
        foreach i [held $x $gradient] {
            for {set j 0} {$j < $count} {incr j} {
                lset normal $i $j 0.0
                lset normal $j $i 0.0
            }
            lset normal $i $i $largest
            lset gradient $i 0.0
        }

        # raise the damping until a step lowers the cost
        set improved 0
        for {set try 0} {$try < $damping_tries} {incr try} {
            set damped $normal
            for {set i 0} {$i < $count} {incr i} {
                set diagonal [lindex $normal $i $i]
                lset damped $i $i [expr {$diagonal + $lambda * ($diagonal + 1e-12 * $largest)}]
            }
            if {[catch {math::linearalgebra::solveGauss $damped $gradient} step]} {
                set lambda [expr {$lambda * 4.0}]
                continue
            }
            set trial [project [lmap a $x b $step {expr {$a + $b}}]]
            set trial_r [residuals [vector_dict $trial $phit] $curves $threshold]
            set trial_c [cost $trial_r]
            if {$trial_c < $c} {
                set gain [expr {($c - $trial_c) / $c}]
                set x $trial
                set r $trial_r
                set c $trial_c
                set lambda [expr {max($lambda / 3.0, 1e-12)}]
                set improved 1
                break
            }
            set lambda [expr {$lambda * 4.0}]
        }
        if {!$improved || $gain < 1e-10} break
    }
    return [list [vector_dict $x $phit] $passes]
}

# Protocol, then refinement; the refined dipole is written when it lowers the
# refinement's cost on the fit points.
proc lipole::fit::dipole {curves threshold phit} {
    lassign [protocol $curves $threshold $phit] protocol passes
    lassign [refine $protocol $curves $threshold] refined refine_passes
    set refined_all [all_residuals $refined $curves $threshold]
    set protocol_all [all_residuals $protocol $curves $threshold]
    set written [expr {[cost [concat {*}$refined_all]]
        < [cost [concat {*}$protocol_all]] ? "refined" : "protocol"}]
    set protocol_r [lindex $protocol_all 0]
    set refined_r [lindex $refined_all 0]
    return [dict create written $written \
        parameters [expr {$written eq "refined" ? $refined : $protocol}] \
        protocol $protocol refined $refined limits [limits $refined] \
        alpha_delta_passes $passes refine_passes $refine_passes \
        fit_worst_pct [dict create protocol [pct [worst_share $protocol_r]] \
            refined [pct [worst_share $refined_r]]]]
}

proc lipole::fit::pct {share} {
    return [format %.3f [expr {100.0 * $share}]]
}

# Device supply family results: for each supply, the 101 points {vd id} in
# magnitudes, the current read at the element's own meter.
proc lipole::fit::read_device_sweep {path network supplies} {
    set curves {}
    foreach row [lipole::run::read_table $path] {
        if {[llength $row] != 4} { error "$path: expected 4 columns, found [llength $row]" }
        lassign $row share vdd drain current
        set vd [expr {$network eq "pulldown" ? $drain : $vdd - $drain}]
        dict set curves [format %.2f $vdd] [expr {round($share * 100)}] [list $vd $current]
    }
    return [curves_of $path $curves $supplies]
}
