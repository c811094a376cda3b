# Dipole fit tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require lipole
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
helpers::isolate fit

# Build the families of the generating dipole at tt
# n and beta sit inside the range that the fit finds on ASAP7.
set phit [lipole::dipole::thermal_voltage [lipole::corner tt temp]]
set p [dict replace [helpers::dipole pulldown] n 1.3 beta 0.5 phit $phit]
set full [dict create 0.45 [helpers::sweep $p 0.45 0.01] 0.70 [helpers::sweep $p 0.70 0.01]]
set curves [lipole::flow::fit_points $full tt]
set threshold [helpers::threshold $p]

# Run the protocol and the refinement once for every recovery test
puts "fit.test: fitting the generating dipole at 0.45 and 0.70 V"
set fit [lipole::fit::dipole $curves $threshold $phit]
set protocol [lindex [lipole::fit::protocol $curves $threshold $phit] 0]

# The generating dipole lies inside the model, so the written dipole must
# reproduce the fit curves within 0.01% of Isat, every parameter within 0.1%
# of the generating one, sit on no bound, and cost no more than the
# protocol's dipole. The protocol alone takes Vt from sqrt(Idsat) and n from
# the subthreshold slope, and must stay within 50 mV of the true Vt and
# within 3% of Isat on the fit curves.
test fit-1.1 {the refined dipole is written} -body {
    dict get $fit written
} -result refined

test fit-1.2 {written currents match the generating dipole within 0.01% of Isat} -body {
    expr {[helpers::worst_share [dict get $fit parameters] $curves] < 1e-4}
} -result 1

test fit-1.3 {written parameters lie within 0.1% of the generating ones} -body {
    set far {}
    dict for {name value} $p {
        set found [dict get $fit parameters $name]
        if {[helpers::relative $found $value] > 1e-3} { lappend far $name $found }
    }
    set far
} -result {}

test fit-1.4 {the refined cost is not above the protocol's} -body {
    expr {[lipole::fit::cost [lipole::fit::residuals [dict get $fit refined] $curves $threshold]]
          <= [lipole::fit::cost [lipole::fit::residuals [dict get $fit protocol] $curves $threshold]]}
} -result 1

test fit-1.5 {the written dipole holds on the unseen odd points within 0.01% of Isat} -body {
    set pairs [lipole::proof::point_errors [dict get $fit parameters] 0.70 \
        [dict get $full 0.70] [lipole::proof::unseen tt 0.70]]
    expr {[lindex [lipole::proof::worst $pairs] 0] < 1e-4}
} -result 1

test fit-1.6 {the refined dipole sits on no bound} -body {
    dict get $fit limits
} -result {}

test fit-2.1 {the protocol alone gives Vt within 50 mV} -body {
    set vt [dict get $protocol vt]
    expr {abs($vt - [dict get $p vt]) < 0.050 ? "within" : "Vt [format %.4f $vt] V"}
} -result within

test fit-2.2 {the protocol alone matches the fit curves within 3% of Isat} -body {
    set share [helpers::worst_share $protocol $curves]
    expr {$share < 0.03 ? "within" : "[format %.2f [expr {100.0 * $share}]]% of Isat"}
} -result within

test fit-2.3 {the protocol writes beta 0 and the corner's phit} -body {
    list [dict get $protocol beta] [expr {[dict get $protocol phit] == $phit}]
} -result {0.0 1}

# Step 4 holds the gate factor at 1 + theta u, so its curves come from the
# generating dipole with beta at 0, taken at the drives of its own Vt and n.
set plain [dict replace $p beta 0.0]
set plain_curves [lipole::flow::fit_points [dict create \
    0.45 [helpers::sweep $plain 0.45 0.01] 0.70 [helpers::sweep $plain 0.70 0.01]] tt]
set drives [dict create 0.45 [lipole::dipole::overdrive $plain 0.45] \
    0.70 [lipole::dipole::overdrive $plain 0.70]]

# A k near twice the generating value walks both saturation voltages down
# by more than 1% on every pass.
test fit-3.1 {alpha_delta fails when it does not settle within 20 passes} -body {
    lipole::fit::alpha_delta $plain_curves $drives 4e-3 1.6
} -returnCodes error -result {alpha and delta did not settle within 20 passes}

test fit-3.2 {alpha_delta settles with the generating Vt, n, k and theta} -body {
    lassign [lipole::fit::alpha_delta $plain_curves $drives 2.2e-3 1.6] alpha delta passes
    expr {$passes <= 5 && abs($alpha - 1.2) < 0.1 && abs($delta + 0.11) < 0.05}
} -result 1

# Fit straight lines
test fit-4.1 {a line through two equal abscissas fails} -body {
    lipole::fit::line {{0.3 1.0} {0.3 2.0}}
} -returnCodes error -result {a straight line needs two distinct abscissas}

# Rounding can leave n sxx - sx^2 a hair away from zero with three or more
# equal abscissas, so the guard must not rely on an exact zero.
test fit-4.2 {a line through three equal abscissas fails} -body {
    lipole::fit::line {{0.3 0.0} {0.3 1.0} {0.3 2.0}}
} -returnCodes error -result {a straight line needs two distinct abscissas}

test fit-4.3 {a line through distinct points gives slope and intercept} -body {
    lipole::fit::line {{0.0 1.0} {0.5 2.0} {1.0 3.0}}
} -result {2.0 1.0}

# Interpolate on a curve whose points all differ
set curve {{0.0 0.0} {0.25 1.0} {0.5 1.5} {0.75 1.75}}

test fit-5.1 {interpolate between grid points} -body {
    lipole::fit::interpolate $curve 0.375
} -result 1.25

test fit-5.2 {interpolate inside the last interval} -body {
    lipole::fit::interpolate $curve 0.625
} -result 1.625

test fit-5.3 {interpolate at the last point} -body {
    lipole::fit::interpolate $curve 0.75
} -result 1.75

test fit-5.4 {interpolate beyond the last point fails} -body {
    lipole::fit::interpolate $curve 0.8
} -returnCodes error -result {0.8 lies beyond the curve's last point}

test fit-5.5 {interpolate below the first point fails} -body {
    lipole::fit::interpolate $curve -0.1
} -returnCodes error -result {-0.1 lies below the curve's first point}

# Build a family whose ln Id rises between neighbouring gate levels with the
# slope that each n of a list gives, the drain held at the given voltages
proc subthreshold {levels drains factors} {
    global phit
    set previous [lindex $levels 0]
    set id 1e-9
    set points [list [list $previous [lindex $drains 0] $id]]
    foreach vg [lrange $levels 1 end] vd [lrange $drains 1 end] n $factors {
        set id [expr {$id * exp(($vg - $previous) / ($n * $phit))}]
        lappend points [list $vg $vd $id]
        set previous $vg
    }
    return $points
}

# The overdrive's own bend at the deepest pair, 0.23 V below Vt, lifts the
# estimate of n by about 2%, so the n step must give n back within 5%.
test fit-6.1 {the n step recovers n 1.3 from the evaluator's family within 5%} -body {
    set n [lipole::fit::slope_factor $threshold [dict get $p vt] $phit]
    expr {abs($n - 1.3) / 1.3 < 0.05 ? "within" : "n [format %.3f $n]"}
} -result within

# A hard cut-off carries no current below Vt
test fit-6.2 {a family with no current below Vt fails with the count} -body {
    lipole::fit::slope_factor [helpers::threshold [helpers::dipole pulldown]] 0.28 $phit
} -returnCodes error -result {the threshold family holds 0 points below Vt = 0.2800 V, fewer than the 4 that the n step needs}

# Only 0.05, 0.06 and 0.07 V lie below a Vt of 0.08 V
test fit-6.3 {a family with three points below Vt fails with the count} -body {
    lipole::fit::slope_factor $threshold 0.08 $phit
} -returnCodes error -result {the threshold family holds 3 points below Vt = 0.0800 V, fewer than the 4 that the n step needs}

# Steepest pair in either order
set levels {0.05 0.06 0.07 0.08 0.09}
set apart [lrepeat 5 0.45]

test fit-6.4 {unequal slopes in both orders give the same steepest pick} -body {
    list [format %.4f [lipole::fit::slope_factor [subthreshold $levels $apart {1.6 1.25 1.4 1.8}] 0.30 $phit]] \
        [format %.4f [lipole::fit::slope_factor [subthreshold $levels $apart {1.8 1.4 1.25 1.6}] 0.30 $phit]]
} -result {1.2500 1.2500}

# The pair from 0.14 V (drain apart) to 0.15 V (drain at the gate) rises
# as n 0.2 would, far steeper than the rest.
test fit-6.5 {a pair that straddles the change of drain voltage is not used} -body {
    set family [subthreshold {0.12 0.13 0.14 0.15 0.16 0.17} {0.45 0.45 0.45 0.15 0.16 0.17} \
        {1.5 1.5 0.2 1.5 1.5}]
    format %.4f [lipole::fit::slope_factor $family 0.30 $phit]
} -result 1.5000

# Take the fitted parameters in their order
proc vector {p} {
    return [lmap name $lipole::dipole::fitted {dict get $p $name}]
}

# Bounded parameters by index
set theta_index [lsearch -exact $lipole::dipole::fitted theta]
set n_index [lsearch -exact $lipole::dipole::fitted n]
set beta_index [lsearch -exact $lipole::dipole::fitted beta]

# Clip beta and theta at 0
test fit-7.1 {project brings a negative beta or theta to 0 and keeps a small positive one} -body {
    set values [vector $p]
    lmap {name value} {beta -1e-3 beta 1e-9 theta -1e-3 theta 1e-9} {
        set index [lsearch -exact $lipole::dipole::fitted $name]
        lindex [lipole::fit::project [lreplace $values $index $index $value]] $index
    }
} -result {0.0 1e-9 0.0 1e-9}

# Clip n into its range
test fit-7.2 {project brings n into 1 to 2} -body {
    set values [vector $p]
    lmap value {0.5 2.5 1.3} {
        lindex [lipole::fit::project [lreplace $values $n_index $n_index $value]] $n_index
    }
} -result {1.0 2.0 1.3}

# Hold n on a bound only when the descent points past it
test fit-7.3 {held gives n only where the descent points past its bound} -body {
    set descent [lrepeat [llength $lipole::dipole::fitted] 0.0]
    lmap {value direction} {1.0 -1.0 1.0 1.0 2.0 1.0 2.0 -1.0 1.3 -1.0} {
        set values [lreplace [vector $p] $n_index $n_index $value]
        lipole::fit::held $values [lreplace $descent $n_index $n_index $direction]
    }
} -result [list $n_index {} $n_index {} {}]

# Hold theta and beta at 0 only when the descent points below it
test fit-7.4 {held gives theta or beta only where the descent points below 0} -body {
    set descent [lrepeat [llength $lipole::dipole::fitted] 0.0]
    set result {}
    foreach index [list $theta_index $beta_index] {
        foreach {value direction} {0.0 -1.0 0.0 1.0 0.1 -1.0} {
            set values [lreplace [vector $p] $index $index $value]
            lappend result [lipole::fit::held $values [lreplace $descent $index $index $direction]]
        }
    }
    set result
} -result [list $theta_index {} {} $beta_index {} {}]

# Name the bounds a dipole sits on
test fit-7.5 {limits names each bound a dipole sits on} -body {
    list [lipole::fit::limits [dict replace $p n 1.0 theta 0.0 beta 0.0]] \
        [lipole::fit::limits [dict replace $p n 2.0]] [lipole::fit::limits $p]
} -result {{{n at 1.0} {theta held at 0} {beta held at 0}} {{n at 2.0}} {}}

# Check the sweep figures that the residuals keep
# The figures of the last curves are kept, so the residuals must follow a
# change of the curves, and a falling sweep must still fail at its point.
test fit-8.1 {the residuals follow a change of the curves} -body {
    set first [lipole::fit::current_residuals $p $curves]
    set doubled [dict map {supply curve} $curves {
        lmap sample $curve {list [lindex $sample 0] [expr {2.0 * [lindex $sample 1]}]}
    }]
    set second [lipole::fit::current_residuals $p $doubled]
    list [expr {$second ne $first}] [expr {[lipole::fit::current_residuals $p $curves] eq $first}]
} -result {1 1}

test fit-8.2 {the residuals fail on a sweep whose current falls} -body {
    lipole::fit::residuals $p {0.45 {{0.0 1e-5} {0.1 2e-5} {0.2 1e-5} {0.3 3e-5}}} {}
} -returnCodes error -result {measured current does not rise with Vd at 0.45 V, 0 V}

helpers::finish
