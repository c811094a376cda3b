# Dipole evaluator tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require lipole
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
helpers::isolate model

set p [helpers::dipole pulldown]

# Resistive point, Vg 0.70 V and Vd 0.10 V, with n and beta at 0:
#   u = 0.70 - 0.28 = 0.4200 V
#   k/2 (2u - (1+delta) Vd) Vd = 1.100e-3 * (0.8400 - 0.08900) * 0.1000 = 8.261e-5
#   1 + theta u + alpha Vd = 1 + 0.6720 + 0.1200 = 1.792
#   Id = 8.261e-5 / 1.792 = 4.610e-5 A
#   Rd = 2 (1.792)^2 / (k N), N = 2 (1.672)(0.4200 - 0.08900) - 1.2 (0.8900)(0.01000) = 1.096
#   Rd = 6.423 / 2.412e-3 = 2663 ohm
test model-1.1 {resistive current matches the hand calculation} -body {
    format %.3e [lipole::dipole::current $p 0.70 0.10]
} -result 4.610e-05

test model-1.2 {resistive Rd matches the hand calculation} -body {
    format %.3e [lipole::dipole::resistance $p 0.70 0.10]
} -result 2.663e+03

# Saturated point, Vg 0.70 V and Vd 0.60 V:
#   g = 1 + theta u = 1 + 1.6 (0.4200) = 1.672
#   S = A1 / u^r1 = 2.6e4 / 0.2722 = 9.552e4 per A
#   Vdsat = 0.3037 V, where the slope of the resistive Rd reaches S
#   Isat = 1.100e-3 * (0.8400 - 0.2703) * 0.3037 / (1.672 + 0.3644) = 9.346e-5 A
#   Rdsat = 2 (2.036)^2 / (2.2e-3 * 0.4022) = 9373 ohm
#   Id = Isat + ln(1 + 9.552e4 * 0.2963 / 9373) / S = 9.346e-5 + 1.391 / 9.552e4 = 1.080e-4 A
test model-2.1 {saturation point matches the hand calculation} -body {
    set point [lipole::dipole::saturation $p 0.70]
    lmap key {state g slope vdsat isat rdsat} {
        set value [dict get $point $key]
        if {$key eq "state"} { set value } else { format %.3e $value }
    }
} -result {on 1.672e+00 9.552e+04 3.037e-01 9.346e-05 9.373e+03}

test model-2.2 {resistive slope of Rd equals S at Vdsat} -body {
    set point [lipole::dipole::saturation $p 0.70]
    set slope [lipole::dipole::resistive_slope $p [dict get $point u] [dict get $point g] \
        [dict get $point vdsat]]
    expr {[helpers::relative $slope [dict get $point slope]] < 1e-6}
} -result 1

test model-2.3 {saturated current matches the hand calculation} -body {
    format %.3e [lipole::dipole::current $p 0.70 0.60]
} -result 1.080e-04

# Check the cut-off guard at n 0
test model-3.1 {current is exactly zero and Rd infinite at Vg = Vt} -body {
    list [lipole::dipole::current $p 0.28 0.30] [lipole::dipole::resistance $p 0.28 0.30]
} -result {0.0 Inf}

test model-3.2 {current is exactly zero and Rd infinite just below Vt} -body {
    list [lipole::dipole::current $p 0.2799 0.30] [lipole::dipole::resistance $p 0.2799 0.30]
} -result {0.0 Inf}

# Make the gate factor 1 + theta u negative at 0.70 V with theta -3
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
dict set model arcs A->Y pullup devices A:Y-VDD parameters $outside

# A single-element network is its device's dipole, read through the Vdsat_sim table
test model-5.1 {driver current agrees with the dipole} -body {
    expr {[lipole::driver::current $model A->Y pulldown 0.70 0.60]
          == [lipole::dipole::current $p 0.70 0.60 [lipole::stack::table $p]]}
} -result 1

test model-5.2 {driver current outside the domain is an error} -body {
    lipole::driver::current $model A->Y pullup 0.70 0.10
} -returnCodes error -result {INVx1_ASAP7_75t_R A->Y pullup: vg 0.70, vd 0.10 lies outside the model's domain or its composition did not converge}

test model-5.3 {an unknown arc is an error} -body {
    lipole::driver::current $model B->Y pulldown 0.70 0.10
} -returnCodes error -result {INVx1_ASAP7_75t_R has no arc B->Y (arcs: A->Y)}

test model-5.4 {an unknown network is an error} -body {
    lipole::driver::current $model A->Y pullout 0.70 0.10
} -returnCodes error -result {network must be pullup or pulldown, not pullout}

# Set the gate through levels
# Naming A moves the gate from vg to that level, and naming a net that the
# network lacks changes nothing.
set inverter [helpers::inverter_model]

test model-5.5 {a level that names A gives the current of vg at that level} -body {
    lmap network {pulldown pullup} {
        list [expr {[lipole::driver::current $inverter A->Y $network 0.70 0.30 {A 0.50}]
                == [lipole::driver::current $inverter A->Y $network 0.50 0.30]}] \
            [expr {[lipole::driver::current $inverter A->Y $network 0.70 0.30 {B 0.10}]
                == [lipole::driver::current $inverter A->Y $network 0.70 0.30]}]
    }
} -result {{1 1} {1 1}}

# Check the case model file
test model-6.1 {the case model file is what driver::write gives today} -body {
    set path [file join $::env(LIPOLE_BUILD) inverter.tcl]
    helpers::write_inverter_model $path
    expr {[lipole::read_file $path] eq [lipole::read_file [file join $helpers::cases inverter.tcl]]}
} -result 1

test model-6.2 {driver::load reads back the structure and the device parameters} -body {
    set loaded [lipole::driver::load [file join $helpers::cases inverter.tcl]]
    lmap network {pulldown pullup} {
        lassign [lipole::driver::network $loaded A->Y $network] tree devices
        set name [lipole::stack::name $tree]
        list [dict get $tree kind] $name [helpers::sorted [dict get $devices $name]]
    }
} -result [list [list element A:Y-VSS [helpers::sorted [helpers::dipole pulldown]]] \
    [list element A:Y-VDD [helpers::sorted [helpers::dipole pullup]]]]

# Drop the pull-down device's parameters from a written copy
test model-6.3 {driver::load fails on an element without parameters} -setup {
    set broken [helpers::inverter_model]
    dict unset broken arcs A->Y pulldown devices A:Y-VSS parameters
    set path [file join $::env(LIPOLE_BUILD) broken.tcl]
    lipole::driver::write $path $broken model.test
} -body {
    lipole::driver::load $path
} -returnCodes error -result "[file join $::env(LIPOLE_BUILD) broken.tcl]: arc A->Y pulldown has no parameters for device A:Y-VSS"

# Take the pull-down with a smooth overdrive
set smooth [dict replace $p n 1.3]

# Smooth overdrive above threshold, Vg 0.70 V, n 1.3 and phiT 0.025693 V:
#   2 n phiT = 2 (1.3)(0.025693) = 0.066802 V
#   (Vg - Vt) / (2 n phiT) = 0.4200 / 0.066802 = 6.2873
#   ln(1 + exp(6.2873)) = 6.2873 + ln(1 + 1.861e-3) = 6.2891
#   u = 0.066802 (6.2891) = 0.42012 V, 0.03% above Vg - Vt
test model-7.1 {the smooth overdrive above threshold matches the hand calculation} -body {
    format %.4e [lipole::dipole::overdrive $smooth 0.70]
} -result 4.2012e-01

# n phiT is 0.033 V against a Vg - Vt of 0.42 V here, so the current must
# stay within 0.1% of the thesis's in both regions.
test model-7.2 {above threshold the current stays within 0.1% of the thesis's} -body {
    lmap vd {0.10 0.60} {
        expr {[helpers::relative [lipole::dipole::current $smooth 0.70 $vd] \
            [lipole::dipole::current $p 0.70 $vd]] < 1e-3}
    }
} -result {1 1}

# Smooth overdrive below threshold, Vg 0.20 V and Vd 5 mV:
#   (Vg - Vt) / (2 n phiT) = -0.0800 / 0.066802 = -1.1976
#   u = 0.066802 ln(1 + 0.30193) = 0.066802 (0.26384) = 0.017625 V
#   Vd lies below Vdsat (12.6 mV), so the resistive branch holds
#   g = 1 + 1.6 (0.017625) = 1.0282
#   k/2 (2u - (1+delta) Vd) Vd = 1.100e-3 (0.035251 - 0.004450)(0.005) = 1.6940e-7
#   Id = 1.6940e-7 / (1.0282 + 1.2 (0.005)) = 1.638e-7 A
test model-7.3 {the smooth overdrive below threshold matches the hand calculation} -body {
    list [format %.4e [lipole::dipole::overdrive $smooth 0.20]] \
        [lipole::dipole::region $smooth 0.20 0.005] \
        [format %.3e [lipole::dipole::current $smooth 0.20 0.005]]
} -result {1.7625e-02 resistive 1.638e-07}

# Thesis's resistive current, theta alone in the gate factor
proc thesis_current {p vg vd} {
    dict with p {}
    set u [expr {$vg - $vt}]
    return [expr {0.5 * $k * (2.0 * $u - (1.0 + $delta) * $vd) * $vd / (1.0 + $theta * $u + $alpha * $vd)}]
}

# n 0 is the hard cut-off
test model-7.4 {n 0 gives Vg - Vt and the thesis's current above threshold} -body {
    list [expr {[lipole::dipole::overdrive $p 0.70] == 0.70 - 0.28}] \
        [expr {[lipole::dipole::current $p 0.70 0.10] == [thesis_current $p 0.70 0.10]}] \
        [lipole::dipole::overdrive $p 0.28] [lipole::dipole::overdrive $p 0.20]
} -result {1 1 0.0 0.0}

# A tiny n must reproduce the thesis's current above threshold
test model-7.5 {n 1e-4 stays within 1e-9 of the thesis's current above Vt} -body {
    set tiny [dict replace $p n 1e-4]
    lmap {vg vd} {0.70 0.10 0.70 0.60 0.30 0.30 0.2802 0.2802} {
        expr {[helpers::relative [lipole::dipole::current $tiny $vg $vd] \
            [lipole::dipole::current $p $vg $vd]] < 1e-9}
    }
} -result {1 1 1 1}

# With n 0.1 the drive at 0.05 V is 0.0051 exp(-44.8) = 1.9e-22 V, under 1 pV.
test model-7.6 {a drive under 1 pV counts as cut off} -body {
    set steep [dict replace $p n 0.1]
    list [lipole::dipole::saturation $steep 0.05] [lipole::dipole::current $steep 0.05 0.45] \
        [lipole::dipole::resistance $steep 0.05 0.45]
} -result {{state cutoff} 0.0 Inf}

# beta 0 must leave the thesis's denominator untouched
test model-8.1 {beta 0 gives exactly the thesis's current} -body {
    lmap {vg vd} {0.70 0.10 0.50 0.05 0.40 0.02} {
        expr {[lipole::dipole::current $p $vg $vd] == [thesis_current $p $vg $vd]}
    }
} -result {1 1 1}

# Gate factor with beta 2.0, Vg 0.70 V and Vd 0.10 V:
#   g = 1 + 1.6 (0.42) + 2.0 (0.42)^2 = 1 + 0.6720 + 0.3528 = 2.0248
#   Vd lies below Vdsat (0.3035 V), so the resistive branch holds
#   Id = 8.261e-5 / (2.0248 + 0.1200) = 3.852e-5 A
test model-8.2 {beta 2.0 matches the hand calculation} -body {
    set bent [dict replace $p beta 2.0]
    list [format %.4f [lipole::dipole::gate_factor $bent 0.42]] \
        [lipole::dipole::region $bent 0.70 0.10] \
        [format %.3e [lipole::dipole::current $bent 0.70 0.10]]
} -result {2.0248 resistive 3.852e-05}

# Name the region of a point
test model-9.1 {region gives cutoff, resistive, saturated and outside} -body {
    list [lipole::dipole::region $p 0.28 0.30] [lipole::dipole::region $p 0.70 0.10] \
        [lipole::dipole::region $p 0.70 0.60] [lipole::dipole::region $outside 0.70 0.10]
} -result {cutoff resistive saturated outside}

# Check the new parameters
test model-9.2 {a negative n fails the check} -body {
    lipole::dipole::check [dict replace $p n -0.5]
} -returnCodes error -result {dipole parameter n is negative: -0.5}

test model-9.3 {a phit of 0 fails the check} -body {
    lipole::dipole::check [dict replace $p phit 0]
} -returnCodes error -result {dipole parameter phit is not positive: 0}

test model-9.4 {a dipole without beta fails the check} -body {
    lipole::dipole::check [dict remove $p beta]
} -returnCodes error -result {dipole has no parameter beta}

# Read currents through the fast paths
# The samples cover cut-off (Vg 0.20 V under vt with n 0), the resistive and
# saturated regions, a negative Vd, and Vd -2.0 V, whose resistive
# denominator is negative. A fast path must give the very value of the plain
# one, so the lists are compared as strings.
set samples {{0.20 0.30} {0.70 0.10} {0.70 0.60} {0.70 -0.20} {0.70 -2.0}}

test model-10.1 {sample_currents gives exactly the values of current} -body {
    lmap dipole [list $p $smooth $outside] {
        set expected [lmap sample $samples {lipole::dipole::current $dipole {*}$sample}]
        expr {[lipole::dipole::sample_currents [lipole::dipole::values $dipole] $samples] eq $expected}
    }
} -result {1 1 1}

test model-10.2 {point_currents gives exactly the values of current_at} -body {
    set vds {0.30 0.10 0.60 -0.20 -2.0}
    lmap dipole [list $p $smooth $outside] {
        set values [lipole::dipole::values $dipole]
        lmap vg {0.20 0.70} {
            set point [lipole::dipole::saturation $dipole $vg]
            expr {[lipole::dipole::point_currents $values $point $vds]
                  eq [lmap vd $vds {lipole::dipole::current_at $dipole $point $vd}]}
        }
    }
} -result {{1 1} {1 1} {1 1}}

# Bisection as first written, with the full slope of Rd at every midpoint
proc written_vdsat {p u} {
    set g [lipole::dipole::gate_factor $p $u]
    set slope [expr {[dict get $p A1] / pow($u, [dict get $p r1])}]
    set high [lipole::dipole::vdsat_theory $p $u $g]
    if {$high eq {}} { return {} }
    set low 0.0
    if {[lipole::dipole::resistive_slope $p $u $g $low] >= $slope} { return 0.0 }
    for {set step 0} {$step < $lipole::dipole::bisection_steps} {incr step} {
        set vd [expr {0.5 * ($low + $high)}]
        if {[lipole::dipole::resistive_slope $p $u $g $vd] >= $slope} {
            set high $vd
        } else {
            set low $vd
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# The bisection decides most steps from a shorter form of the slope, which
# must leave every result the same to the last bit. A negative alpha takes
# the full slope at every step.
test model-10.3 {the bisection gives exactly the result of the full slope} -body {
    set dipoles [list $p [dict replace $smooth beta 2.0] [dict replace $p r1 2.2] [dict replace $p alpha -0.2]]
    lmap dipole $dipoles {
        set same 1
        foreach u {1e-6 1e-3 0.02 0.1 0.3 0.42 0.7 1.0 1.5} {
            if {[lipole::dipole::vdsat_bisection $dipole $u] ne [written_vdsat $dipole $u]} { set same 0 }
        }
        set same
    }
} -result {1 1 1 1}

helpers::finish
