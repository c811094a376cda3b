# Dipole fit tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require lipole
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
helpers::isolate fit

# Build the families of the generating dipole at tt
set p [helpers::dipole pulldown]
set full [dict create 0.50 [helpers::sweep $p 0.50 0.01] 0.70 [helpers::sweep $p 0.70 0.01]]
set curves [lipole::flow::fit_points $full tt]
set threshold [helpers::threshold $p]

# Run the protocol and the refinement once for every recovery test
set fit [lipole::fit::dipole $curves $threshold]
set protocol [lindex [lipole::fit::protocol $curves $threshold] 0]

# The written dipole must reproduce the fit curves within 0.01% of Isat,
# every parameter within 0.1% of the generating one, and must cost no more
# than the protocol's dipole. The protocol alone takes Vt from sqrt(Idsat),
# so it lands 39 mV low here; it must stay within 50 mV of the true Vt and
# within 3% of Isat on the fit curves (2.16% found).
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
    expr {[lipole::fit::cost [lipole::fit::residuals [dict get $fit refined] $curves]]
          <= [lipole::fit::cost [lipole::fit::residuals [dict get $fit protocol] $curves]]}
} -result 1

test fit-1.5 {the written dipole holds on the unseen odd points within 0.01% of Isat} -body {
    set pairs [lipole::proof::point_errors [dict get $fit parameters] 0.70 \
        [dict get $full 0.70] [lipole::proof::unseen tt 0.70]]
    expr {[lindex [lipole::proof::worst $pairs] 0] < 1e-4}
} -result 1

test fit-2.1 {the protocol alone gives Vt within 50 mV} -body {
    expr {abs([dict get $protocol vt] - [dict get $p vt]) < 0.050}
} -result 1

test fit-2.2 {the protocol alone matches the fit curves within 3% of Isat} -body {
    expr {[helpers::worst_share $protocol $curves] < 0.03}
} -result 1

# A k near twice the generating value walks both saturation voltages down
# by more than 1% on every pass.
test fit-3.1 {alpha_delta fails when it does not settle within 20 passes} -body {
    lipole::fit::alpha_delta $curves 0.28 4e-3 1.6
} -returnCodes error -result {alpha and delta did not settle within 20 passes}

test fit-3.2 {alpha_delta settles with the generating Vt, k and theta} -body {
    lassign [lipole::fit::alpha_delta $curves 0.28 2.2e-3 1.6] alpha delta passes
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

helpers::finish
