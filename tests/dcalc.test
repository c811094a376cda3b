# Delay calculation tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require lipole
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
helpers::isolate dcalc

# Build a network dict of a chain of nodes from the driver pin d
# Each link is {NODE kohm fF}; the last node holds the receiver r1:A.
proc chain {links {receivers {}}} {
    set resistors {}
    set caps [dict create d 0.0]
    set previous d
    foreach link $links {
        lassign $link node kohm fF
        lappend resistors [list $previous $node $kohm]
        dict set caps $node $fF
        set previous $node
    }
    if {![llength $receivers]} { set receivers [dict create r1 [dict create cell INVx1_ASAP7_75t_R pin A node $previous]] }
    return [dict create name chain driver [dict create instance drv cell INVx1_ASAP7_75t_R pin Y node d] \
        receivers $receivers caps $caps resistors $resistors]
}

# Source waveform of a ramp, in ps and V, with a point every step
proc ramp_source {length swing step stop} {
    set points {}
    for {set t 0.0} {$t <= $stop + 1e-9} {set t [expr {$t + $step}]} {
        lappend points [list $t [expr {$t >= $length ? $swing : $swing * $t / $length}]]
    }
    return $points
}

# One RC segment driven by a ramp of length T, by its closed form
proc segment_voltage {t ramp tau swing} {
    if {$t <= $ramp} { return [expr {$swing / $ramp * ($t - $tau * (1.0 - exp(-$t / $tau)))}] }
    set end [segment_voltage $ramp $ramp $tau $swing]
    return [expr {$swing - ($swing - $end) * exp(-($t - $ramp) / $tau)}]
}

proc segment_time {level ramp tau swing} {
    set low 0.0
    set high [expr {$ramp + 50.0 * $tau}]
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[segment_voltage $middle $ramp $tau $swing] < $level} { set low $middle } else { set high $middle }
    }
    return [expr {0.5 * ($low + $high)}]
}

set marks {0.1 0.5 0.9}

# Far end of a given source at steps of at most 0.05 ps
proc fine_far_end {ladder caps source from to} {
    return [lipole::dcalc::far_end $ladder $caps $source 0.05 $from $to 0.5 $::marks]
}

# Far end against closed forms
# 2 kohm into 5 fF of wire and receiver, tau = 10 ps, a 20 ps ramp given
# by its two end points and held after
test dcalc-1.1 {one RC segment driven by a ramp meets its closed form within 0.05 ps} -body {
    puts "dcalc.test: far end of one RC segment against its closed form"
    set ladder [lipole::dcalc::ladder [chain {{n1 2.0 3.0}}]]
    set times [fine_far_end $ladder {r1 {2.0 2.0}} {{0.0 0.0} {20.0 0.7}} 0.0 0.7]
    set exact [lmap level {0.07 0.35 0.63} {segment_time $level 20.0 10.0 0.7}]
    set worst 0.0
    foreach time [dict get $times r1] reference $exact { set worst [expr {max($worst, abs($time - $reference))}] }
    expr {$worst < 0.05}
} -result 1

test dcalc-1.2 {a falling source gives the mirrored closed form} -body {
    set ladder [lipole::dcalc::ladder [chain {{n1 2.0 3.0}}]]
    set times [fine_far_end $ladder {r1 {2.0 2.0}} {{0.0 0.7} {20.0 0.0}} 0.7 0.0]
    set exact [lmap level {0.07 0.35 0.63} {segment_time $level 20.0 10.0 0.7}]
    set worst 0.0
    foreach time [dict get $times r1] reference $exact { set worst [expr {max($worst, abs($time - $reference))}] }
    expr {$worst < 0.05}
} -result 1

# A step through 10 kohm into a pin of 1 fF below its 50% point and 3 fF
# above: tau 10 ps to 50%, then 30 ps, so 50% at 10 ln 2 and 90% 30 ln 5 later
test dcalc-1.3 {a receiver switches from its low to its high capacitance at its 50% crossing} -body {
    set ladder [lipole::dcalc::ladder [chain {{n1 10.0 0.0}}]]
    set source [concat {{0.0 0.0} {0.01 0.7}} [lmap t {1 2 5 10 20 40 80 160 320} {list $t 0.7}]]
    set times [fine_far_end $ladder {r1 {1.0 3.0}} $source 0.0 0.7]
    lassign [dict get $times r1] t10 t50 t90
    set half [expr {0.005 + 10.0 * log(2.0)}]
    list [expr {abs($t50 - $half) < 0.05}] [expr {abs($t90 - ($half + 30.0 * log(5.0))) < 0.05}] \
        [expr {abs($t10 - (0.005 + 10.0 * log(1.0 / 0.9))) < 0.05}]
} -result {1 1 1}

# A line of five 1 kohm segments with 1 fF each, the receiver at its end
test dcalc-1.4 {a pin of two capacitances lies between the pin of either one, in delay and slew} -body {
    set ladder [lipole::dcalc::ladder [chain {{n1 1.0 1.0} {n2 1.0 1.0} {n3 1.0 1.0} {n4 1.0 1.0} {n5 1.0 1.0}}]]
    set source [ramp_source 10.0 0.7 0.5 400.0]
    set figures {}
    foreach caps {{1.0 1.0} {1.0 3.0} {3.0 3.0}} {
        set times [fine_far_end $ladder [list r1 $caps] $source 0.0 0.7]
        lassign [dict get $times r1] t10 t50 t90
        lappend figures [list $t50 [expr {$t90 - $t10}]]
    }
    lassign $figures low both high
    list [expr {abs([lindex $both 0] - [lindex $low 0]) < 0.05}] \
        [expr {[lindex $both 0] < [lindex $high 0]}] \
        [expr {[lindex $low 1] < [lindex $both 1] && [lindex $both 1] < [lindex $high 1]}]
} -result {1 1 1}

# A fanout: the near receiver switches early and slows the far one
test dcalc-1.5 {a near pin's switch to its high capacitance puts the far pin's delay between the two} -body {
    set network [chain {{n1 1.0 1.0} {n2 1.0 1.0} {n3 1.0 1.0} {n4 1.0 1.0}}]
    dict set network resistors [concat [dict get $network resistors] {{n1 near 0.1}}]
    dict set network caps near 0.0
    dict set network receivers [dict create r1 [dict create cell INVx1_ASAP7_75t_R pin A node n4] \
        r2 [dict create cell INVx1_ASAP7_75t_R pin A node near]]
    set ladder [lipole::dcalc::ladder $network]
    set source [ramp_source 10.0 0.7 0.5 400.0]
    set delays {}
    foreach caps {{1.0 1.0} {1.0 4.0} {4.0 4.0}} {
        set times [fine_far_end $ladder [list r1 {1.0 1.0} r2 $caps] $source 0.0 0.7]
        lappend delays [lindex [dict get $times r1] 1]
    }
    lassign $delays low both high
    expr {$low < $both && $both < $high}
} -result 1

# A line of 300 segments of 20 ohm and 0.1 fF, 6 kohm and 30 fF in all
set line_links {}
for {set index 1} {$index <= 300} {incr index} { lappend line_links [list n$index 0.02 0.1] }
set line [lipole::dcalc::ladder [chain $line_links]]
set line_source [ramp_source 40.0 0.7 2.0 120.0]

test dcalc-2.3 {a source that never brings the far end to its last mark fails} -body {
    set saved $lipole::dcalc::hold_steps
    set lipole::dcalc::hold_steps 5
    set code [catch {lipole::dcalc::far_end $line {r1 {0.5 0.6}} {{0.0 0.0} {1.0 0.7}} 1.0 0.0 0.7 0.5 $marks} message]
    set lipole::dcalc::hold_steps $saved
    list $code $message
} -result {1 {the far end did not pass every mark within 5 steps after the source's last point}}

test dcalc-2.4 {a receiver without a capacitance and a garbled one fail} -body {
    list [catch {lipole::dcalc::far_end $line {} $line_source 2.0 0.0 0.7 0.5 $marks} one] $one \
        [catch {lipole::dcalc::far_end $line {r1 {0.5 x}} $line_source 2.0 0.0 0.7 0.5 $marks} two] $two
} -result {1 {receiver r1 has no capacitance} 1 {receiver r1: capacitance 'x' is not a number of fF of 0 or more}}

# Pi model, Elmore delay and effective capacitance of a two-segment net
# Driver pin d (0.5 fF), 1 kohm to a (1.0 fF), 2 kohm to b (0.5 fF of wire
# and a 2.0 fF pin). By hand:
#   y1 = 0.5 + 1.0 + 2.5 = 4.0 fF
#   m1(a) = -1 (1.0 + 2.5) = -3.5 ps, m1(b) = -3.5 - 2 (2.5) = -8.5 ps
#   y2 = 1.0 (-3.5) + 2.5 (-8.5) = -24.75 fF ps
#   m2(a) = 1 (3.5 + 21.25) = 24.75, m2(b) = 24.75 + 2 (21.25) = 67.25
#   y3 = 1.0 (24.75) + 2.5 (67.25) = 192.875 fF ps^2
#   C2 = 24.75^2 / 192.875 = 3.175956, C1 = 4.0 - C2 = 0.824044 fF
#   R = 192.875^2 / 24.75^3 = 2.453727 kohm, Elmore to b = 8.5 ps
set two_segment [dict create name two driver [dict create instance drv cell INVx1_ASAP7_75t_R pin Y node d] \
    receivers [dict create r1 [dict create cell INVx1_ASAP7_75t_R pin A node b]] \
    caps {d 0.5 a 1.0 b 0.5} resistors {{d a 1.0} {a b 2.0}}]

test dcalc-3.1 {the pi model and Elmore delay of a two-segment net match the hand calculation} -body {
    set moments [lipole::reduce::moments $two_segment {r1 2.0}]
    lassign [lipole::reduce::pi $moments] c1 r c2
    set elmore [dict get [lipole::reduce::elmore $two_segment {r1 2.0}] r1]
    list [format %.6f $c1] [format %.6f $r] [format %.6f $c2] [format %.4f $elmore]
} -result {0.824044 2.453727 3.175956 8.5000}

# Against a 20 ps ramp that no load slows, the far node lags by tau =
# R C2 = 7.7929 ps, so up to 10 ps it has moved 1 - (tau / 10)(1 - exp(-10 /
# tau)) = 0.43668 of the near node, and Ceff = C1 + 0.43668 C2 = 2.21092 fF
proc fixed_ramp {capacitance} { return {{0.0 0.0} {20e-12 0.7}} }

test dcalc-3.2 {the effective capacitance of the two-segment net matches the hand calculation} -body {
    set pi {0.824044e-15 2453.727 3.175956e-15}
    lassign [lipole::dcalc::ceff $pi fixed_ramp 0.35] value passes converged
    set tau [expr {2453.727 * 3.175956e-15}]
    set exact [expr {0.824044e-15 + 3.175956e-15 * (1.0 - $tau / 10e-12 * (1.0 - exp(-10e-12 / $tau)))}]
    list [expr {abs($value - $exact) < 1e-6 * $exact}] [format %.4f [expr {$exact * 1e15}]] $converged
} -result {1 2.2109 1}

test dcalc-3.3 {the effective capacitance of a pure capacitor load equals it} -body {
    lassign [lipole::dcalc::ceff {5e-15 0.0 0.0} fixed_ramp 0.35] value passes converged
    list [expr {abs($value - 5e-15) < 1e-24}] $passes $converged
} -result {1 1 1}

# A driver whose edge turns fast above 3 fF and slow below it: the pi of
# 1 fF, 10 kohm and 10 fF then reads near 1 fF and near 11 fF by turns
proc flipping {capacitance} {
    if {$capacitance > 3e-15} { return {{0.0 0.0} {0.1e-12 0.7}} }
    return {{0.0 0.0} {2000e-12 0.7}}
}

test dcalc-3.4 {a load that does not converge in 30 passes is a miss} -body {
    lassign [lipole::dcalc::ceff {1e-15 10000.0 10e-15} flipping 0.35] value passes converged
    list $passes $converged
} -result {30 0}

test dcalc-3.5 {a load that converges on the 30th pass is no miss, and one pass less is} -body {
    set saved $lipole::dcalc::ceff_passes
    set pi {0.824044e-15 2453.727 3.175956e-15}
    lassign [lipole::dcalc::ceff $pi fixed_ramp 0.35] value passes
    set lipole::dcalc::ceff_passes $passes
    set met [lindex [lipole::dcalc::ceff $pi fixed_ramp 0.35] 2]
    set lipole::dcalc::ceff_passes [expr {$passes - 1}]
    set short [lindex [lipole::dcalc::ceff $pi fixed_ramp 0.35] 2]
    set lipole::dcalc::ceff_passes $saved
    list $passes $met $short
} -result {2 1 0}

# A pi of 1 ohm follows its near node, so up to 90% of a rising or a
# falling swing the far node's 2 fF past 50% add 2 x 0.4 / 0.9 fF, which
# is 4.8889 fF in all, within 0.1% for the lag of the far node
test dcalc-3.7 {the far node's extra capacitance past the threshold counts on both edges} -body {
    set values {}
    foreach wave {{{0.0 0.0} {20e-12 0.7}} {{0.0 0.7} {20e-12 0.0}}} level {0.63 0.07} sign {1 -1} {
        lassign [lipole::dcalc::pi_charge [list 1e-15 1.0 3e-15 2e-15 0.35 $sign] $wave 18e-12] charge moved
        lappend values [expr {abs($charge / $moved * 1e15 - (4.0 + 2.0 * 0.4 / 0.9)) < 1e-3 * 4.8889}]
    }
    set values
} -result {1 1}

test dcalc-3.6 {a driver whose waveform never reaches the level fails} -body {
    lipole::dcalc::ceff {5e-15 0.0 0.0} fixed_ramp 0.8
} -returnCodes error -result {the driver's waveform into 5e-15 F does not pass 0.8 V}

# Driving point with a linear driver
# The stand-in inverter of 1 kohm pulls the output by (0.7 - V - Vin) / R,
# so with a pi of 2 fF, 1 kohm and 5 fF behind 1 fF of its own output the
# edge is linear, and a fine Runge-Kutta run is the second simulation.
proc linear_pi {edge ramp near far r_wire stop {extra 0.0}} {
    set h 0.01e-12
    set v [expr {$edge eq "fall" ? 0.7 : 0.0}]
    set vf $v
    set t 0.0
    set begin 20e-12
    set points {}
    set derivative [list apply {{t v vf near far r_wire edge begin ramp extra} {
        set share [expr {$t <= $begin ? 0.0 : ($t >= $begin + $ramp ? 1.0 : ($t - $begin) / $ramp)}]
        set gate [expr {$edge eq "fall" ? 0.7 * $share : 0.7 * (1.0 - $share)}]
        set wire [expr {($v - $vf) / $r_wire}]
        set past [expr {$edge eq "fall" ? $vf < 0.35 : $vf > 0.35}]
        list [expr {((0.7 - $v - $gate) / 1000.0 - $wire) / $near}] [expr {$wire / ($far + ($past ? $extra : 0.0))}]
    }}]
    set fixed [list $near $far $r_wire $edge $begin $ramp $extra]
    while {$t < $stop} {
        lassign [{*}$derivative $t $v $vf {*}$fixed] a1 b1
        set t2 [expr {$t + 0.5 * $h}]
        lassign [{*}$derivative $t2 [expr {$v + 0.5 * $h * $a1}] [expr {$vf + 0.5 * $h * $b1}] {*}$fixed] a2 b2
        lassign [{*}$derivative $t2 [expr {$v + 0.5 * $h * $a2}] [expr {$vf + 0.5 * $h * $b2}] {*}$fixed] a3 b3
        lassign [{*}$derivative [expr {$t + $h}] [expr {$v + $h * $a3}] [expr {$vf + $h * $b3}] {*}$fixed] a4 b4
        set v [expr {$v + $h / 6.0 * ($a1 + 2 * $a2 + 2 * $a3 + $a4)}]
        set vf [expr {$vf + $h / 6.0 * ($b1 + 2 * $b2 + 2 * $b3 + $b4)}]
        set t [expr {$t + $h}]
        lappend points [list $t $v]
    }
    return $points
}

proc linear_context {edge} {
    set record [helpers::linear_record 1000.0]
    dict set record pin A
    dict set record pulldown vector {A 1}
    dict set record pullup vector {A 0}
    helpers::with_resistors {
        set circuit [lipole::timing::circuit $record $edge 0.7 1.0 0.0]
        set settled [lipole::timing::settle $circuit]
    }
    return [dict create states [dict create A->Y [dict create record $record outcap {} ramps {}]] \
        thresholds {input_threshold_pct_rise 50 input_threshold_pct_fall 50 output_threshold_pct_rise 50
            output_threshold_pct_fall 50 slew_lower_threshold_pct_rise 10 slew_lower_threshold_pct_fall 10
            slew_upper_threshold_pct_rise 90 slew_upper_threshold_pct_fall 90 slew_derate_from_library 1} \
        circuits [dict create A->Y [dict create $edge $circuit]] settled [dict create A->Y [dict create $edge $settled]]]
}

test dcalc-4.1 {the driving point into a pi meets a fine Runge-Kutta run of the same circuit} -body {
    puts "dcalc.test: driving point of a linear driver into a pi against Runge-Kutta"
    set results {}
    foreach edge {fall rise} {
        set context [linear_context $edge]
        set result [helpers::with_resistors {
            lipole::dcalc::drive $context A->Y $edge {slew_ps 16} {2e-15 1000.0 5e-15}
        }]
        set reference [linear_pi $edge 20e-12 3e-15 5e-15 1000.0 150e-12]
        set levels [expr {$edge eq "fall" ? {0.35 0.63 0.07} : {0.35 0.07 0.63}}]
        lassign [lmap level $levels {lipole::dcalc::passes $reference $level}] mid first last
        set delay [expr {($mid - 30e-12) * 1e12}]
        set slew [expr {($last - $first) * 1e12}]
        lappend results [expr {abs([dict get $result delay] - $delay) < 0.01}] \
            [expr {abs([dict get $result slew] - $slew) < 0.02}]
    }
    set results
} -result {1 1 1 1}

# With 4 fF more on the far node past 0.35 V, a falling and a rising edge
# must both slow, and meet the Runge-Kutta run of the same switch
test dcalc-4.5 {a far node that takes more capacitance past the threshold meets Runge-Kutta on both edges} -body {
    set results {}
    foreach edge {fall rise} {
        set context [linear_context $edge]
        set result [helpers::with_resistors {
            list [lipole::dcalc::drive $context A->Y $edge {slew_ps 16} {2e-15 1000.0 5e-15 4e-15}] \
                [lipole::dcalc::drive $context A->Y $edge {slew_ps 16} {2e-15 1000.0 5e-15}]
        }]
        lassign $result switched plain
        set reference [linear_pi $edge 20e-12 3e-15 5e-15 1000.0 200e-12 4e-15]
        set levels [expr {$edge eq "fall" ? {0.35 0.63 0.07} : {0.35 0.07 0.63}}]
        lassign [lmap level $levels {lipole::dcalc::passes $reference $level}] mid first last
        set delay [expr {($mid - 30e-12) * 1e12}]
        set slew [expr {($last - $first) * 1e12}]
        lappend results [expr {abs([dict get $switched delay] - $delay) < 0.02}] \
            [expr {abs([dict get $switched slew] - $slew) < 0.05}] \
            [expr {[dict get $switched slew] > [dict get $plain slew] + 1.0}]
    }
    set results
} -result {1 1 1 1 1 1}

test dcalc-4.2 {a pi of 1 ohm drives as its two capacitances together} -body {
    set context [linear_context fall]
    set result [helpers::with_resistors {
        list [lipole::dcalc::drive $context A->Y fall {slew_ps 16} {2e-15 1.0 5e-15}] \
            [lipole::dcalc::drive $context A->Y fall {slew_ps 16} {7e-15 0.0 0.0}]
    }]
    lassign $result with_wire lumped
    expr {abs([dict get $with_wire delay] - [dict get $lumped delay]) < 0.01}
} -result 1

test dcalc-4.3 {an input given as a waveform drives as the same ramp given by its slew} -body {
    set context [linear_context fall]
    set result [helpers::with_resistors {
        list [lipole::dcalc::drive $context A->Y fall {slew_ps 16} {2e-15 1000.0 5e-15}] \
            [lipole::dcalc::drive $context A->Y fall {wave {{0 0} {20e-12 0} {40e-12 0.7}}} {2e-15 1000.0 5e-15}]
    }]
    lassign $result ramp wave
    list [expr {abs([dict get $ramp delay] - [dict get $wave delay]) < 1e-6}] \
        [expr {abs([dict get $ramp slew] - [dict get $wave slew]) < 1e-6}]
} -result {1 1}

test dcalc-4.4 {a pi with a resistance that is not positive fails} -body {
    lipole::timing::with_pi {} -5.0 1e-15
} -returnCodes error -result {the pi model's resistance must be positive, not -5.0}

# Interpolation
# A 3 x 3 table whose entries all differ, read by hand:
#   (7, 2): u 0.4, v 1/3 in the first cell, 5.6667
#   (30, 3): u 2/3, v 2/3, 20.5556; (25, 10): u 0.5, v 0.5 in the last cell, 30.75
#   (50, 20): u 4/3, v 4/3 on the last cell, 87.5556; (2, 0.5): u -0.6, v -1/6, 0.5667
set index_1 {5.0 10.0 40.0}
set index_2 {1.0 4.0 16.0}
set rows {{3 5 11} {7 12 20} {17 30 61}}

test dcalc-5.1 {the table is read off the grid in both axes, in the first and the last interval} -body {
    lmap point {{7.0 2.0} {30.0 3.0} {25.0 10.0} {10.0 16.0}} {
        lassign $point x y
        format %.4f [lipole::libflow::interpolate $index_1 $index_2 $rows $x $y 1]
    }
} -result {5.6667 20.5556 30.7500 20.0000}

test dcalc-5.2 {a point outside the table is read on the edge cell's extension} -body {
    lmap point {{50.0 20.0} {2.0 0.5}} {
        lassign $point x y
        format %.4f [lipole::libflow::interpolate $index_1 $index_2 $rows $x $y 1]
    }
} -result {87.5556 0.5667}

test dcalc-5.3 {receiver capacitances are linear between slews, in the last interval, and held beyond} -body {
    set table {{5.0 0.40 0.50} {20.0 0.45 0.60} {80.0 0.47 0.80}}
    lmap slew {10.0 50.0 2.0 200.0} { lmap value [lipole::dcalc::receiver_at $table $slew] { format %.4f $value } }
} -result {{0.4167 0.5333} {0.4600 0.7000} {0.4000 0.5000} {0.4700 0.8000}}

# Shares and worsts
test dcalc-6.1 {the worst share is the largest, given in either order} -body {
    list [lipole::dcalc::worst {{0.4 a} {1.2 b} {0.9 c}}] [lipole::dcalc::worst {{0.9 c} {1.2 b} {0.4 a}}]
} -result {{1.2 b} {1.2 b}}

test dcalc-6.2 {a share is the error over 5% of ngspice or 2 ps, whichever is larger} -body {
    list [lipole::dcalc::share 105.0 100.0] [lipole::dcalc::share 11.0 10.0] [lipole::dcalc::share 9.0 10.0]
} -result {1.0 0.5 0.5}

test dcalc-6.3 {a share just above 1 stays above 1} -body {
    set share [lipole::dcalc::share 105.0001 100.0]
    list [expr {$share > 1.0}] [expr {[lipole::dcalc::share 104.9999 100.0] <= 1.0}]
} -result {1 1}

test dcalc-6.4 {the worst of nothing and a garbled share fail} -body {
    list [catch {lipole::dcalc::worst {}} one] $one [catch {lipole::dcalc::worst {{x a}}} two] $two \
        [catch {lipole::dcalc::share 1.0 ngspice} three] $three
} -result {1 {no items to take the worst of} 1 {item 'x a' has no share} 1 {cannot take a share of 'ngspice'}}

test dcalc-6.5 {the median of an odd and an even count} -body {
    list [lipole::dcalc::median {3 1 2}] [lipole::dcalc::median {4 1 3 2}]
} -result {2 2.5}

# Far-end steps and kept pivots
# A line of 30 uneven segments with pins on n9 and two on n30, and the
# fanout of dcalc-1.5 with its near pin
proc pinned_line {} {
    set links {}
    for {set index 1} {$index <= 30} {incr index} {
        lappend links [list n$index [expr {0.3 + 0.0137 * $index * ($index % 5 + 1)}] [expr {0.1 * ($index % 7)}]]
    }
    set network [chain $links]
    dict set network receivers [dict create r1 [dict create cell INVx1_ASAP7_75t_R pin A node n30] \
        r2 [dict create cell INVx1_ASAP7_75t_R pin A node n9] r3 [dict create cell INVx1_ASAP7_75t_R pin A node n30]]
    return [lipole::dcalc::ladder $network]
}

proc fanout {} {
    set network [chain {{n1 1.0 1.0} {n2 1.0 1.0} {n3 1.0 1.0} {n4 1.0 1.0}}]
    dict set network resistors [concat [dict get $network resistors] {{n1 near 0.1}}]
    dict set network caps near 0.0
    dict set network receivers [dict create r1 [dict create cell INVx1_ASAP7_75t_R pin A node n4] \
        r2 [dict create cell INVx1_ASAP7_75t_R pin A node near]]
    return [lipole::dcalc::ladder $network]
}

# Largest misfit of a step's node equations by the trapezoidal rule, with
# each pin's slope and charge, over the largest term of each
proc step_misfit {ladder extra anchors voltages k2 next} {
    set parents [dict get $ladder parents]
    set conductances [dict get $ladder conductances]
    set count [llength $parents]
    set sums {}
    set scales {}
    foreach c [dict get $ladder caps] v $voltages x $next node [lsearch -all $parents *] {
        set e [expr {[dict exists $extra $node] ? [dict get $extra $node] : 0.0}]
        set a [expr {[dict exists $anchors $node] ? [dict get $anchors $node] : 0.0}]
        lappend sums [expr {$k2 * (($c + $e) * $x - $c * $v - $a)}]
        lappend scales [expr {abs($k2 * ($c + $e) * $x)}]
    }
    for {set i 1} {$i < $count} {incr i} {
        set p [lindex $parents $i]
        set g [lindex $conductances $i]
        set flow [expr {$g * ([lindex $next $i] - [lindex $next $p] + [lindex $voltages $i] - [lindex $voltages $p])}]
        foreach node [list $i $p] sign {1.0 -1.0} {
            lset sums $node [expr {[lindex $sums $node] + $sign * $flow}]
            lset scales $node [expr {max([lindex $scales $node], abs($g * [lindex $next $i]), abs($g * [lindex $voltages $i]))}]
        }
    }
    set worst 0.0
    foreach sum [lrange $sums 1 end] scale [lrange $scales 1 end] {
        set worst [expr {max($worst, abs($sum) / $scale)}]
    }
    return $worst
}

test dcalc-7.1 {a line's step taken as a line and as a tree agrees to the bit, and both trees meet their node equations} -body {
    puts "dcalc.test: far-end steps on a line and a fanout, and the kept pivots"
    set result {}
    foreach {ladder line} [list [pinned_line] 1 [fanout] 0] {
        set parents [dict get $ladder parents]
        set conductances [dict get $ladder conductances]
        set wire [dict get $ladder caps]
        set same 1
        set misfit 0.0
        foreach h {0.37 1.9 0.05} tilt {0.019 -0.007 0.002} {
            set k2 [expr {2.0 / $h}]
            set voltages [lmap node [lsearch -all $parents *] { expr {0.7 - $tilt * $node + 0.013 * ($node % 3)} }]
            set extra {}
            set anchors {}
            foreach node [dict values [dict get $ladder sinks]] {
                set before [expr {[dict exists $extra $node] ? [dict get $extra $node] : 0.0}]
                dict set extra $node [expr {$before + 0.6 + $h * $node}]
                dict set anchors $node [expr {$tilt * $node - 0.2}]
            }
            set pivots [lipole::dcalc::pivots $parents $conductances $wire $extra $k2 0]
            set next [lipole::dcalc::tree_step $parents $conductances $wire $pivots $anchors $voltages $k2 0.65 0]
            set misfit [expr {max($misfit, [step_misfit $ladder $extra $anchors $voltages $k2 $next])}]
            if {$line} {
                set line_pivots [lipole::dcalc::pivots $parents $conductances $wire $extra $k2 1]
                set line_next [lipole::dcalc::tree_step $parents $conductances $wire $line_pivots $anchors $voltages $k2 0.65 1]
                set same [expr {$same && $line_pivots eq $pivots && $line_next eq $next}]
            }
        }
        lappend result $same [expr {$misfit < 1e-12}]
    }
    set result
} -result {1 1 1 1}

# A stand-in step that checks the pivots the far end gives it against
# pivots taken afresh for the step's own length and the pieces that the
# pins stand on at its start, then takes the step
proc checked_steps {ladder caps from to switch} {
    set ::checked [dict create ladder $ladder caps $caps from $from swing [expr {$to - $from}] switch $switch \
        steps 0 builds 0 wrong 0 lengths {} pieces {}]
    rename lipole::dcalc::tree_step lipole::dcalc::plain_step
    rename lipole::dcalc::pivots lipole::dcalc::plain_pivots
    proc lipole::dcalc::pivots {args} {
        dict incr ::checked builds
        return [lipole::dcalc::plain_pivots {*}$args]
    }
    proc lipole::dcalc::tree_step {parents conductances wire pivots anchors voltages k2 source line} {
        set extra {}
        set pieces {}
        dict for {instance node} [dict get $::checked ladder sinks] {
            lassign [dict get $::checked caps $instance] low high
            set share [expr {([lindex $voltages $node] - [dict get $::checked from]) / [dict get $::checked swing]}]
            set slope [expr {$share < [dict get $::checked switch] - 1e-9 ? $low : $high}]
            lappend pieces $slope
            set before [expr {[dict exists $extra $node] ? [dict get $extra $node] : 0.0}]
            dict set extra $node [expr {$before + $slope}]
        }
        if {[lipole::dcalc::plain_pivots $parents $conductances $wire $extra $k2 $line] ne $pivots} {
            dict incr ::checked wrong
        }
        dict incr ::checked steps
        dict set ::checked lengths $k2 1
        dict set ::checked pieces $pieces 1
        return [lipole::dcalc::plain_step $parents $conductances $wire $pivots $anchors $voltages $k2 $source $line]
    }
}

proc plain_steps {} {
    rename lipole::dcalc::tree_step {}
    rename lipole::dcalc::pivots {}
    rename lipole::dcalc::plain_step lipole::dcalc::tree_step
    rename lipole::dcalc::plain_pivots lipole::dcalc::pivots
}

# Steps of 0.25 ps, two to an interval of the source, whose lengths differ
# in their last bits, and pins that switch to another capacitance
test dcalc-7.2 {the far end's kept pivots are rebuilt when a pin switches or the step changes} -body {
    set result {}
    set source [ramp_source 10.0 0.7 0.5 60.0]
    foreach ladder [list [pinned_line] [fanout]] {
        set caps {r1 {1.0 3.0} r2 {2.0 0.5} r3 {0.5 0.8}}
        checked_steps $ladder $caps 0.0 0.7 0.5
        set code [catch {lipole::dcalc::far_end $ladder $caps $source 0.3 0.0 0.7 0.5 $marks} message]
        plain_steps
        set steps [dict get $::checked steps]
        lappend result $code [dict get $::checked wrong] [expr {[dict size [dict get $::checked pieces]] > 1}] \
            [expr {[dict size [dict get $::checked lengths]] > 1}] [expr {[dict get $::checked builds] < $steps}]
    }
    set result
} -result {0 0 1 1 1 0 0 1 1 1}

# Driver and whole tree integrated together
# The linear stand-in driver (helpers::linear_record) is a source of 0.7 V
# less the gate, behind 1 kohm, with 1 fF of its own at the pin. Into a
# two-segment tree, d (0.5 fF) 1 kohm a (1.0 fF) 2 kohm b (0.5 fF and a
# fixed pin of 2.0 fF), the circuit is linear, so its closed form is the
# sum of its three modes, each driven by the ramp.
proc two_segment_tree {} {
    return [dict create name two driver [dict create instance drv cell INVx1_ASAP7_75t_R pin Y node d] \
        receivers [dict create r1 [dict create cell INVx1_ASAP7_75t_R pin A node b]] \
        caps {d 0.5 a 1.0 b 0.5} resistors {{d a 1.0} {a b 2.0}}]
}

# Voltage at b at time t (s) of the linear circuit with the source falling
# from 0.7 V to 0 over a ramp of length ramp from begin, by its modes
proc closed_form_b {t begin ramp} {
    package require math::linearalgebra
    set caps {1.5e-15 1.0e-15 2.5e-15}
    set gs 1e-3
    set g1 1e-3
    set g2 0.5e-3
    set conductance [list [list [expr {$gs + $g1}] [expr {-$g1}] 0.0] \
        [list [expr {-$g1}] [expr {$g1 + $g2}] [expr {-$g2}]] [list 0.0 [expr {-$g2}] $g2]]
    set scaled {}
    foreach row $conductance ci $caps {
        lappend scaled [lmap value $row cj $caps {expr {$value / sqrt($ci * $cj)}}]
    }
    lassign [math::linearalgebra::eigenvectorsSVD $scaled] vectors values
    set v 0.7
    foreach lambda $values column {0 1 2} {
        set q [lmap row $vectors {lindex $row $column}]
        set beta [expr {[lindex $q 0] * $gs / sqrt([lindex $caps 0])}]
        set k [expr {-0.7 * $beta / $ramp}]
        set tau [expr {min(max($t - $begin, 0.0), $ramp)}]
        set z [expr {$k * ($tau / $lambda - (1.0 - exp(-$lambda * $tau)) / ($lambda * $lambda))}]
        if {$t > $begin + $ramp} {
            set after [expr {$t - $begin - $ramp}]
            set z [expr {$z * exp(-$lambda * $after) + $k * $ramp / $lambda * (1.0 - exp(-$lambda * $after))}]
        }
        set v [expr {$v + [lindex $q 2] / sqrt([lindex $caps 2]) * $z}]
    }
    return $v
}

test dcalc-8.1 {a ramp behind a resistor into a two-segment tree meets the closed form of the circuit} -body {
    puts "dcalc.test: the driver and the whole tree together against closed forms and second computations"
    set context [linear_context fall]
    set ladder [lipole::dcalc::ladder [two_segment_tree]]
    set marks [lrange [lipole::dcalc::marks [dict get $context thresholds] fall] 0 2]
    lassign [helpers::with_resistors {
        lipole::dcalc::settle [list lipole::dcalc::coupled $context A->Y fall {slew_ps 16} $ladder {r1 {2.0 2.0}} \
            $marks 0.5]
    }] run scale move
    lassign [lipole::dcalc::input_wave $context A->Y fall {slew_ps 16}] input_mid wave
    set begin [lindex $wave 0 0]
    set ramp [expr {[lindex $wave end 0] - $begin}]
    set low $begin
    set high [expr {$begin + 500e-12}]
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[closed_form_b $middle $begin $ramp] > 0.35} { set low $middle } else { set high $middle }
    }
    set exact [expr {0.5 * ($low + $high) * 1e12}]
    set coupled [lindex [dict get $run sinks r1] 1]
    list [format %.2f $exact] [expr {abs($coupled - $exact) < 0.05}] [expr {$move <= 0.025}]
} -result {41.31 1 1}

test dcalc-8.2 {a tree that is one capacitor gives the timing stage's lumped-load figures within 0.01 ps} -body {
    set result {}
    foreach edge {fall rise} {
        set context [linear_context $edge]
        set network [dict create name one driver [dict create instance drv cell INVx1_ASAP7_75t_R pin Y node d] \
            receivers [dict create r1 [dict create cell INVx1_ASAP7_75t_R pin A node d]] caps {d 4.0} resistors {}]
        set ladder [lipole::dcalc::ladder $network]
        set marks [lrange [lipole::dcalc::marks [dict get $context thresholds] $edge] 0 2]
        lassign [helpers::with_resistors {
            list [lipole::dcalc::coupled $context A->Y $edge {slew_ps 16} $ladder {r1 {0.0 0.0}} $marks 0.5 1.0] \
                [lipole::dcalc::drive $context A->Y $edge {slew_ps 16} {4e-15 0.0 0.0}]
        }] run lumped
        lassign [lipole::dcalc::figures $marks [dict get $run pin] [dict get $run input_mid] 1.0] delay slew
        lappend result [expr {abs($delay - [dict get $lumped delay]) < 0.01}] \
            [expr {abs($slew - [dict get $lumped slew]) < 0.01}]
    }
    set result
} -result {1 1 1 1}

# The fanout of dcalc-1.5 with a receiver of two capacitances on either pin
test dcalc-8.3 {the pin's waveform of a coupled run as an ideal source at the root gives the same sinks within 0.01 ps} -body {
    set result {}
    foreach edge {fall rise} {
        set context [linear_context $edge]
        set ladder [fanout]
        set caps {r1 {1.0 3.0} r2 {2.0 0.5}}
        set marks [lrange [lipole::dcalc::marks [dict get $context thresholds] $edge] 0 2]
        lassign [expr {$edge eq "fall" ? {0.7 0.0} : {0.0 0.7}}] from to
        set run [helpers::with_resistors {
            lipole::dcalc::coupled $context A->Y $edge {slew_ps 16} $ladder $caps $marks 0.5 0.25
        }]
        set far [lipole::dcalc::far_end $ladder $caps [dict get $run wave] 1e9 $from $to 0.5 $marks]
        set worst 0.0
        dict for {instance times} $far {
            foreach a $times b [dict get $run sinks $instance] { set worst [expr {max($worst, abs($a - $b))}] }
        }
        lappend result [expr {$worst < 0.01}]
    }
    set result
} -result {1 1}

# A tree of nine nodes with four sinks, one of them mid-tree beside the
# driver's pin, eliminated for one step against a dense solve of every node
test dcalc-8.4 {the elimination over the pins of a four-sink tree meets a dense solve of the whole tree} -body {
    set network [dict create name four driver [dict create instance drv cell INVx1_ASAP7_75t_R pin Y node d] \
        receivers [dict create r1 [dict create cell INVx1_ASAP7_75t_R pin A node a] \
            r2 [dict create cell INVx1_ASAP7_75t_R pin A node c] r3 [dict create cell INVx1_ASAP7_75t_R pin A node f] \
            r4 [dict create cell INVx1_ASAP7_75t_R pin A node g]] \
        caps {d 0.2 a 0.7 b 1.1 c 0.4 e 0.9 f 0.3 g 0.6 h 1.3 k 0.5} \
        resistors {{d a 1.0} {a b 0.5} {b c 2.0} {a e 1.5} {e f 0.7} {e g 0.3} {b h 1.2} {h k 0.8}}]
    set ladder [lipole::dcalc::ladder $network]
    set shape [lipole::dcalc::shape $ladder]
    set k2 [expr {2.0 / 0.7e-12}]
    set count [dict get $shape count]
    set voltages [lmap node [lsearch -all [dict get $ladder parents] *] {expr {0.7 - 0.031 * $node + 0.011 * ($node % 3)}}]
    set pin_voltages {0.61 0.47 0.33 0.52 0.58}
    set elimination [lipole::dcalc::eliminate $shape $k2]
    lassign [lipole::dcalc::reduce_rights $shape $elimination $voltages $k2] reduced solved
    set next [lipole::dcalc::expand $shape $elimination $solved $pin_voltages]

    # the whole tree's matrix and right sides, dense
    set matrix [lrepeat $count [lrepeat $count 0.0]]
    foreach c [dict get $shape caps] node [lsearch -all [dict get $ladder parents] *] { lset matrix $node $node [expr {$k2 * $c}] }
    set rights [lmap c [dict get $shape caps] v $voltages {expr {$k2 * $c * $v}}]
    foreach p [lrange [dict get $ladder parents] 1 end] g [lrange [dict get $shape conductances] 1 end] \
            node [lrange [lsearch -all [dict get $ladder parents] *] 1 end] {
        foreach {i j} [list $node $p $p $node] {
            lset matrix $i $i [expr {[lindex $matrix $i $i] + $g}]
            lset matrix $i $j [expr {[lindex $matrix $i $j] - $g}]
            lset rights $i [expr {[lindex $rights $i] + $g * ([lindex $voltages $j] - [lindex $voltages $i])}]
        }
    }

    # solve the other nodes with the pins held, and take each pin's row
    set pins [dict get $shape pins]
    set others [lmap node [lsearch -all [dict get $ladder parents] *] {expr {$node in $pins ? [continue] : $node}}]
    set sub [lmap i $others {lmap j $others {lindex $matrix $i $j}}]
    set sides [lmap i $others {
        set sum [lindex $rights $i]
        foreach pin $pins v $pin_voltages { set sum [expr {$sum - [lindex $matrix $i $pin] * $v}] }
        set sum
    }]
    set dense [lipole::timing::solve $sub $sides]
    set worst 0.0
    foreach node $others value $dense { set worst [expr {max($worst, abs($value - [lindex $next $node]))}] }
    set all [lrepeat $count 0.0]
    foreach node $others value $dense { lset all $node $value }
    foreach pin $pins v $pin_voltages { lset all $pin $v }
    set row_worst 0.0
    foreach pin $pins right $reduced row [dict get $elimination matrix] {
        set whole [expr {-[lindex $rights $pin]}]
        foreach value $all a [lindex $matrix $pin] { set whole [expr {$whole + $a * $value}] }
        set reduced_row [expr {-$right}]
        foreach a $row v $pin_voltages { set reduced_row [expr {$reduced_row + $a * $v}] }
        set row_worst [expr {max($row_worst, abs($whole - $reduced_row) / abs([lindex $matrix $pin $pin] * 0.7))}]
    }
    list [llength $pins] [expr {$worst < 1e-12}] [expr {$row_worst < 1e-12}]
} -result {5 1 1}

# A stand-in coupled run whose pin passes its middle mark at scripted times,
# one a scale. A move of 0.026 ps lies just past the margin of 0.025 ps, and
# 0.024 ps just inside it.
proc scripted_run {scale} {
    set ::scripted [lassign $::scripted time]
    return [dict create pin [list 0.0 $time 1.0] sinks [dict create r1 [list 0.0 $time 1.0]]]
}

test dcalc-8.5 {halvings that move a figure just past the margin go on, and two just inside it stop} -body {
    set result {}
    foreach times {{10.0 10.0 10.026 10.026 10.026} {10.0 10.0 10.024}} {
        set ::scripted $times
        set code [catch {lipole::dcalc::settle scripted_run} settled]
        lappend result $code [format %.4g [lindex $settled 1]] [llength $::scripted]
    }
    set result
} -result {0 0.0625 0 0 0.25 0}

test dcalc-8.11 {a run at scale 1 that the caller holds is not taken again} -body {
    set ::scripted {10.0 10.024}
    set held [dict create pin {0.0 10.0 1.0} sinks [dict create r1 {0.0 10.0 1.0}]]
    lassign [lipole::dcalc::settle scripted_run $held] result scale move
    list [format %.4g $scale] [llength $::scripted] [lindex [dict get $result pin] 1]
} -result {0.25 0 10.024}

test dcalc-8.6 {a run that needs more halvings than the count allows fails} -body {
    set saved $lipole::dcalc::cut_rounds
    set lipole::dcalc::cut_rounds 2
    set ::scripted {10.0 10.1 10.2 10.3}
    set code [catch {lipole::dcalc::settle scripted_run} message]
    set lipole::dcalc::cut_rounds $saved
    list $code $message
} -result {1 {halving the coupled run's steps still moved a figure by 0.1000 ps at a scale of 0.25}}

test dcalc-8.7 {the largest move is found at the pin or at any sink, given in either order} -body {
    set a {pin {1.0 2.0 3.0} sinks {r1 {4.0 5.0 6.0} r2 {7.0 8.0 9.0}}}
    set b {pin {1.0 2.01 3.0} sinks {r1 {4.0 5.0 6.0} r2 {7.0 8.03 9.0}}}
    set c {pin {1.0 2.05 3.0} sinks {r1 {4.0 5.0 6.0} r2 {7.0 8.0 9.0}}}
    list [format %.3f [lipole::dcalc::coupled_move $a $b]] [format %.3f [lipole::dcalc::coupled_move $b $a]] \
        [format %.3f [lipole::dcalc::coupled_move $a $c]] [format %.3f [lipole::dcalc::coupled_move $c $a]]
} -result {0.030 0.030 0.050 0.050}

test dcalc-8.8 {a receiver without a capacitance, a garbled one and a scale that is not positive fail} -body {
    set context [linear_context fall]
    set ladder [lipole::dcalc::ladder [two_segment_tree]]
    helpers::with_resistors {
        list [catch {lipole::dcalc::coupled $context A->Y fall {slew_ps 16} $ladder {} $marks 0.5 1.0} one] $one \
            [catch {lipole::dcalc::coupled $context A->Y fall {slew_ps 16} $ladder {r1 {x 1.0}} $marks 0.5 1.0} two] $two \
            [catch {lipole::dcalc::coupled $context A->Y fall {slew_ps 16} $ladder {r1 {1.0 1.0}} $marks 0.5 0.0} three] $three
    }
} -result {1 {receiver r1 has no capacitance} 1 {receiver r1: capacitance 'x' is not a number of fF of 0 or more} 1 {the step's scale must be a positive number, not 0.0}}

test dcalc-8.9 {a run that needs more steps than the count allows fails, and one step more passes} -body {
    set context [linear_context fall]
    set ladder [lipole::dcalc::ladder [two_segment_tree]]
    set saved $lipole::dcalc::coupled_step_limit
    set result [helpers::with_resistors {
        set run [lipole::dcalc::coupled $context A->Y fall {slew_ps 16} $ladder {r1 {2.0 2.0}} $marks 0.5 1.0]
        set steps [dict get $run steps]
        set lipole::dcalc::coupled_step_limit $steps
        set code [catch {lipole::dcalc::coupled $context A->Y fall {slew_ps 16} $ladder {r1 {2.0 2.0}} $marks 0.5 1.0} message]
        set lipole::dcalc::coupled_step_limit [expr {$steps + 1}]
        list $code $message [catch {lipole::dcalc::coupled $context A->Y fall {slew_ps 16} $ladder {r1 {2.0 2.0}} $marks 0.5 1.0}]
    }]
    set lipole::dcalc::coupled_step_limit $saved
    lreplace $result 1 1 [string map [list $steps N] [lindex $result 1]]
} -result {1 {the driver's pin and sinks did not pass their thresholds within N steps} 0}

test dcalc-8.10 {a pin whose switch cannot be placed without a cut fails, and the set count of cuts places it} -body {
    set context [linear_context fall]
    set ladder [fanout]
    set saved $lipole::dcalc::switch_passes
    set result {}
    foreach passes {0 8} {
        set lipole::dcalc::switch_passes $passes
        lappend result [catch {helpers::with_resistors {
            lipole::dcalc::coupled $context A->Y fall {slew_ps 16} $ladder {r1 {1.0 3.0} r2 {2.0 0.5}} $marks 0.5 1.0
        }} message]
        if {$passes == 0} {
            lappend result [string match "a receiver's switch could not be placed in the step at * ps" $message]
        }
    }
    set lipole::dcalc::switch_passes $saved
    set result
} -result {1 1 0}

helpers::finish
