# Dipole evaluator tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require lipole
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
helpers::isolate model

set p [helpers::dipole pulldown]

# Resistive point, Vg 0.70 V and Vd 0.10 V:
#   u = 0.70 - 0.28 = 0.4200 V
#   k/2 (2u - (1+delta) Vd) Vd = 1.100e-3 * (0.8400 - 0.08900) * 0.1000 = 8.261e-5
#   1 + theta u + alpha Vd = 1 + 0.6720 + 0.1200 = 1.792
#   Id = 8.261e-5 / 1.792 = 4.610e-5 A
#   Rd = 2 (1.792)^2 / (k n), n = 2 (1.672)(0.4200 - 0.08900) - 1.2 (0.8900)(0.01000) = 1.096
#   Rd = 6.423 / 2.412e-3 = 2663 ohm
test model-1.1 {resistive current matches the hand calculation} -body {
    format %.3e [lipole::dipole::current $p 0.70 0.10]
} -result 4.610e-05

test model-1.2 {resistive Rd matches the hand calculation} -body {
    format %.3e [lipole::dipole::resistance $p 0.70 0.10]
} -result 2.663e+03

# Saturated point, Vg 0.70 V and Vd 0.60 V:
#   S = A1 / u^r1 = 2.6e4 / 0.2722 = 9.552e4 per A
#   Vdsat = 0.3037 V, where the slope of the resistive Rd reaches S
#   Isat = 1.100e-3 * (0.8400 - 0.2703) * 0.3037 / (1.672 + 0.3644) = 9.346e-5 A
#   Rdsat = 2 (2.036)^2 / (2.2e-3 * 0.4022) = 9373 ohm
#   Id = Isat + ln(1 + 9.552e4 * 0.2963 / 9373) / S = 9.346e-5 + 1.391 / 9.552e4 = 1.080e-4 A
test model-2.1 {saturation point matches the hand calculation} -body {
    set point [lipole::dipole::saturation $p 0.70]
    lmap key {state slope vdsat isat rdsat} {
        set value [dict get $point $key]
        if {$key eq "state"} { set value } else { format %.3e $value }
    }
} -result {on 9.552e+04 3.037e-01 9.346e-05 9.373e+03}

test model-2.2 {resistive slope of Rd equals S at Vdsat} -body {
    set point [lipole::dipole::saturation $p 0.70]
    set slope [lipole::dipole::resistive_slope $p [dict get $point u] [dict get $point vdsat]]
    expr {[helpers::relative $slope [dict get $point slope]] < 1e-6}
} -result 1

test model-2.3 {saturated current matches the hand calculation} -body {
    format %.3e [lipole::dipole::current $p 0.70 0.60]
} -result 1.080e-04

# Check the cut-off guard
test model-3.1 {current is exactly zero and Rd infinite at Vg = Vt} -body {
    list [lipole::dipole::current $p 0.28 0.30] [lipole::dipole::resistance $p 0.28 0.30]
} -result {0.0 Inf}

test model-3.2 {current is exactly zero and Rd infinite just below Vt} -body {
    list [lipole::dipole::current $p 0.2799 0.30] [lipole::dipole::resistance $p 0.2799 0.30]
} -result {0.0 Inf}

# Make 1 + theta u negative at 0.70 V with theta -3
set outside [dict replace $p theta -3.0]

test model-4.1 {a point outside the domain gives the empty string} -body {
    list [lipole::dipole::saturation $outside 0.70] \
        [lipole::dipole::current $outside 0.70 0.10] \
        [lipole::dipole::resistance $outside 0.70 0.10]
} -result {{state outside} {} {}}

# At Vd -2.0 V the resistive denominator is 1 + 0.6720 - 2.400 = -0.7280.
test model-4.2 {a negative denominator in the resistive branch gives the empty string} -body {
    lipole::dipole::current $p 0.70 -2.0
} -result {}

test model-4.3 {point_errors counts a point outside the domain as a miss of 100%} -body {
    set curve [helpers::sweep $p 0.70 0.01]
    lipole::proof::point_errors $outside 0.70 $curve {1 51}
} -result {{1.0 {0.70 0.0070}} {1.0 {0.70 0.3570}}}

test model-4.4 {point_errors gives the share of Isat inside the domain} -body {
    set curve [helpers::sweep $p 0.70 0.01]
    lindex [lipole::proof::point_errors $p 0.70 $curve {51}] 0 0
} -result 0.0

# Give the inverter a pull-up outside the domain
set model [helpers::inverter_model]
dict set model arcs A->Y pullup parameters $outside

test model-5.1 {driver current agrees with the dipole} -body {
    expr {[lipole::driver::current $model A->Y pulldown 0.70 0.60]
          == [lipole::dipole::current $p 0.70 0.60]}
} -result 1

test model-5.2 {driver current outside the domain is an error} -body {
    lipole::driver::current $model A->Y pullup 0.70 0.10
} -returnCodes error -result {INVx1_ASAP7_75t_R A->Y pullup: vg 0.70, vd 0.10 lies outside the model's domain}

test model-5.3 {an unknown arc is an error} -body {
    lipole::driver::current $model B->Y pulldown 0.70 0.10
} -returnCodes error -result {INVx1_ASAP7_75t_R has no arc B->Y (arcs: A->Y)}

test model-5.4 {an unknown network is an error} -body {
    lipole::driver::current $model A->Y pullout 0.70 0.10
} -returnCodes error -result {network must be pullup or pulldown, not pullout}

# Check the case model file
test model-6.1 {the case model file is what driver::write gives today} -body {
    set path [file join $::env(LIPOLE_BUILD) inverter.tcl]
    helpers::write_inverter_model $path
    expr {[lipole::read_file $path] eq [lipole::read_file [file join $helpers::cases inverter.tcl]]}
} -result 1

test model-6.2 {driver::load reads back the written parameters} -body {
    set loaded [lipole::driver::load [file join $helpers::cases inverter.tcl]]
    list [helpers::sorted [lipole::driver::dipole $loaded A->Y pulldown]] \
        [helpers::sorted [lipole::driver::dipole $loaded A->Y pullup]]
} -result [list [helpers::sorted [helpers::dipole pulldown]] [helpers::sorted [helpers::dipole pullup]]]

helpers::finish
