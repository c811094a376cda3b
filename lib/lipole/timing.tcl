# Timing model: composed networks integrated into a lumped load

namespace eval lipole::timing {
    variable step_share 0.02
    variable ramp_share 0.1
    variable step_limit 20000
    variable newton_limit 30
    variable settle_time 1e-6
    variable settle_steps 400
    variable grid 0.01
    variable tables
    array set tables {}
}

# Current table of one device dipole on a square grid of gate drive and
# drain voltage (both magnitudes, 10 mV apart, from -0.1 V and 0 V to the
# supply plus 0.2 V or more), because an edge evaluates each device a few thousand
# times and one evaluation of the dipole takes about 30 us in Tcl.
proc lipole::timing::table {p supply} {
    variable grid
    variable tables
    set key "$supply $p"
    if {[info exists tables($key)]} { return $tables($key) }
    set gate_low -0.1
    set count [expr {int(ceil(($supply + 0.3) / $grid)) + 1}]
    set vdsat_table [lipole::stack::table $p]
    set rows {}
    for {set i 0} {$i < $count} {incr i} {
        set vg [expr {$gate_low + $i * $grid}]
        set point [lipole::dipole::saturation $p $vg $vdsat_table]
        set row {}
        for {set j 0} {$j < $count} {incr j} {
            set value [lipole::dipole::current_at $p $point [expr {$j * $grid}]]
            if {$value eq {}} { error "the dipole is outside its domain at vg [format %.3f $vg] V, vd [format %.3f [expr {$j * $grid}]] V" }
            lappend row $value
        }
        lappend rows $row
    }
    set tables($key) [list $gate_low $count $rows]
    return $tables($key)
}

# Current of a device from its table, bilinear between grid points; a
# negative vd reverses the device, a drive below the grid is cut off, and a
# point beyond the grid takes the grid's edge, which only a Newton trial on
# its way in can reach.
proc lipole::timing::lookup {table vg vd} {
    variable grid
    if {$vd < 0.0} {
        return [expr {-[lookup $table [expr {$vg - $vd}] [expr {-$vd}]]}]
    }
    lassign $table gate_low count rows
    set x [expr {($vg - $gate_low) / $grid}]
    set y [expr {$vd / $grid}]
    if {$x < 0.0} { return 0.0 }
    set last [expr {$count - 1 - 1e-9}]
    set x [expr {min($x, $last)}]
    set y [expr {min($y, $last)}]
    set i [expr {int($x)}]
    set j [expr {int($y)}]
    set fx [expr {$x - $i}]
    set fy [expr {$y - $j}]
    set row0 [lindex $rows $i]
    set row1 [lindex $rows [expr {$i + 1}]]
    set a [lindex $row0 $j]
    set b [lindex $row0 [expr {$j + 1}]]
    set c [lindex $row1 $j]
    set d [lindex $row1 [expr {$j + 1}]]
    return [expr {(1.0 - $fx) * ((1.0 - $fy) * $a + $fy * $b) + $fx * ((1.0 - $fy) * $c + $fy * $d)}]
}

# Elements of one network of an arc, each with its dipole's current table:
# {network name from to gates table}. Nets are those of the oriented tree.
proc lipole::timing::elements {record network supply} {
    set part [dict get $record $network]
    set result {}
    foreach element [lipole::stack::leaves [dict get $part structure]] {
        set name [lipole::stack::name $element]
        lappend result [list $network $name [dict get $element from] [dict get $element to] \
            [dict get $element gates] [table [dict get $part devices $name parameters] $supply]]
    }
    return $result
}

# Circuit of one arc's output stage for one edge (fall: the pull-down turns
# on). The stage's gate moves; every other gate net holds its level at the
# edge's final vector. States are the output and every internal node of the
# two networks, each with its capacitance.
proc lipole::timing::circuit {record edge supply output_fF coupling_fF {node_couplings_fF {}}} {
    set output [dict get $record output]
    set final [expr {$edge eq "fall" ? "pulldown" : "pullup"}]
    set first [expr {$edge eq "fall" ? "pullup" : "pulldown"}]
    set gate [dict get $record stage gate]
    set held {}
    dict for {net level} [dict get $record held $final] {
        dict set held $net [expr {$level * $supply}]
    }
    set from [expr {[dict get $record held $first $gate] * $supply}]
    set to [expr {[dict get $record held $final $gate] * $supply}]
    set elements [concat [elements $record pulldown $supply] [elements $record pullup $supply]]
    set nodes {}
    foreach network {pulldown pullup} {
        dict for {net capacitance} [dict get $record $network capacitances_fF] {
            dict set nodes $network:$net [expr {$capacitance * 1e-15}]
        }
    }
    set couplings {}
    dict for {name value} $nodes {
        dict set couplings $name [expr {[dict exists $node_couplings_fF $name] ? [dict get $node_couplings_fF $name] * 1e-15 : 0.0}]
    }
    return [dict create edge $edge output $output supply $supply gate $gate held $held \
        gate_from $from gate_to $to elements $elements nodes $nodes couplings $couplings \
        output_capacitance [expr {$output_fF * 1e-15}] coupling [expr {$coupling_fF * 1e-15}]]
}

# Circuit with a pi load on its output: the output node keeps the near
# capacitance (the load passed to step and integrate), and the far node
# behind the resistance is one more state, pi:far. Resistance in ohm,
# capacitance in F. With extra, the far node takes that much more
# capacitance once it has passed level (V) in the direction of sign (1
# rising, -1 falling), as receiver pins do past their input threshold.
proc lipole::timing::with_pi {circuit resistance capacitance {extra 0.0} {level 0.0} {sign 1}} {
    if {![string is double -strict $resistance] || $resistance <= 0.0} {
        error "the pi model's resistance must be positive, not $resistance"
    }
    if {![string is double -strict $capacitance] || $capacitance <= 0.0} {
        error "the pi model's far capacitance must be positive, not $capacitance"
    }
    dict set circuit pi [expr {1.0 / $resistance}]
    dict set circuit nodes pi:far $capacitance
    dict set circuit couplings pi:far 0.0
    if {$extra != 0.0} { dict set circuit pi_piece [list $extra $level $sign] }
    return $circuit
}

# Absolute voltage of a net of one network: the output, a rail, or a state.
proc lipole::timing::potential {circuit network net vout states} {
    if {$net eq [dict get $circuit output]} { return $vout }
    if {$net eq "VSS"} { return 0.0 }
    if {$net eq "VDD"} { return [dict get $circuit supply] }
    return [dict get $states $network:$net]
}

# Currents at one instant: the current into the output and into each state
# node, in A, with the stage's gate at vgate. Empty where a device is outside
# its domain.
proc lipole::timing::currents {circuit vout states vgate} {
    set supply [dict get $circuit supply]
    set gate [dict get $circuit gate]
    set output [dict get $circuit output]
    set into_output 0.0
    set into [dict map {node value} $states {expr {0.0}}]
    foreach element [dict get $circuit elements] {
        lassign $element network name from to gates table
        set absolute [expr {$gate in $gates ? $vgate : [dict get $circuit held [lindex $gates 0]]}]
        set high [potential $circuit $network $from $vout $states]
        set low [potential $circuit $network $to $vout $states]
        if {$network eq "pulldown"} {
            set level $absolute
            set current [lookup $table [expr {$level - $low}] [expr {$high - $low}]]
        } else {
            set level [expr {$supply - $absolute}]
            set current [lookup $table [expr {$level - ($supply - $low)}] [expr {$low - $high}]]
        }
        # Physical current from the from net to the to net
        if {$network eq "pullup"} { set current [expr {-$current}] }
        if {$from eq $output} {
            set into_output [expr {$into_output - $current}]
        } elseif {[dict exists $into $network:$from]} {
            dict set into $network:$from [expr {[dict get $into $network:$from] - $current}]
        }
        if {$to eq $output} {
            set into_output [expr {$into_output + $current}]
        } elseif {[dict exists $into $network:$to]} {
            dict set into $network:$to [expr {[dict get $into $network:$to] + $current}]
        }
    }
    if {[dict exists $circuit pi]} {
        set current [expr {($vout - [dict get $states pi:far]) * [dict get $circuit pi]}]
        set into_output [expr {$into_output - $current}]
        dict set into pi:far [expr {[dict get $into pi:far] + $current}]
    }
    return [list $into_output $into]
}

# Stage's gate voltage at a time along a waveform: a list of {time share}
# points, with ascending times and shares of the swing from gate_from to
# gate_to, linear between points and held before the first and after the
# last. A straight ramp is {{begin 0} {begin+ramp 1}}.
proc lipole::timing::gate_at {circuit wave t} {
    set from [dict get $circuit gate_from]
    set to [dict get $circuit gate_to]
    return [expr {$from + ($to - $from) * [share_at $wave $t]}]
}

proc lipole::timing::share_at {wave t} {
    lassign [lindex $wave 0] t0 s0
    if {$t <= $t0} { return $s0 }
    foreach point [lrange $wave 1 end] {
        lassign $point t1 s1
        if {$t < $t1} { return [expr {$s0 + ($s1 - $s0) * ($t - $t0) / ($t1 - $t0)}] }
        set t0 $t1
        set s0 $s1
    }
    return $s0
}

# Waveform of a straight ramp.
proc lipole::timing::ramp_wave {begin ramp} {
    return [list [list $begin 0.0] [list [expr {$begin + $ramp}] 1.0]]
}

# Check that a waveform has two points or more, ascending in time.
proc lipole::timing::check_wave {wave} {
    if {[llength $wave] < 2} { error "a gate waveform needs two points or more, not [llength $wave]" }
    set last {}
    foreach point $wave {
        if {[llength $point] != 2 || ![string is double -strict [lindex $point 0]]
                || ![string is double -strict [lindex $point 1]]} {
            error "a gate waveform point must be a time and a share, not \"$point\""
        }
        if {$last ne {} && [lindex $point 0] <= $last} {
            error "the gate waveform's times must ascend, and [lindex $point 0] follows $last"
        }
        set last [lindex $point 0]
    }
}

# Residuals of the trapezoidal rule (weight 0.5 on each end of the step) or
# of backward Euler (weight 1 on the new end) at a trial, the output first
# and then each state, or empty where a current cannot be taken.
proc lipole::timing::residuals {circuit ctotal vout states out0 into0 g0 g1 dt trial_out trial_states {weight 0.5}} {
    set next [currents $circuit $trial_out $trial_states $g1]
    if {$next eq {}} { return {} }
    lassign $next out1 into1
    set nodes [dict get $circuit nodes]
    set couplings [dict get $circuit couplings]
    set old [expr {1.0 - $weight}]
    set values [list [expr {$ctotal * ($trial_out - $vout) - [dict get $circuit coupling] * ($g1 - $g0)
        - $dt * ($old * $out0 + $weight * $out1)}]]
    set piece [expr {[dict exists $circuit pi_piece] ? [dict get $circuit pi_piece] : {}}]
    dict for {name value} $trial_states {
        set before [dict get $states $name]
        set charge [expr {[dict get $nodes $name] * ($value - $before)}]
        if {$piece ne {} && $name eq "pi:far"} {
            lassign $piece extra level sign
            set charge [expr {$charge + $sign * $extra * (max(0.0, $sign * ($value - $level)) - max(0.0, $sign * ($before - $level)))}]
        }
        lappend values [expr {$charge - [dict get $couplings $name] * ($g1 - $g0)
            - $dt * ($old * [dict get $into0 $name] + $weight * [dict get $into1 $name])}]
    }
    return $values
}

# Solve a small dense system by Gaussian elimination with partial pivoting;
# empty when it is singular.
proc lipole::timing::solve {matrix values} {
    set count [llength $values]
    for {set i 0} {$i < $count} {incr i} { lset matrix $i [concat [lindex $matrix $i] [lindex $values $i]] }
    for {set column 0} {$column < $count} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $count} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} { set pivot $row }
        }
        if {[lindex $matrix $pivot $column] == 0.0} { return {} }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
        }
        set head [lindex $matrix $column]
        set lead [lindex $head $column]
        for {set row [expr {$column + 1}]} {$row < $count} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / $lead}]
            if {$factor == 0.0} continue
            lset matrix $row [lmap a [lindex $matrix $row] b $head {expr {$a - $factor * $b}}]
        }
    }
    set result [lrepeat $count 0.0]
    for {set row [expr {$count - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $count]
        for {set column [expr {$row + 1}]} {$column < $count} {incr column} {
            set sum [expr {$sum - [lindex $matrix $row $column] * [lindex $result $column]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# One trapezoidal step of length dt from (vout, states) at time t: Newton
# steps on the new values with the difference Jacobian of the first pass
# kept for the others, limited by count. Returns {vout states} or empty when
# the step does not converge.
proc lipole::timing::step {circuit load vout states t dt wave {fresh 0} {weight 0.5}} {
    variable newton_limit
    set ctotal [expr {[dict get $circuit output_capacitance] + $load}]
    set nodes [dict get $circuit nodes]
    set g0 [gate_at $circuit $wave $t]
    set g1 [gate_at $circuit $wave [expr {$t + $dt}]]
    set now [currents $circuit $vout $states $g0]
    if {$now eq {}} { return {} }
    lassign $now out0 into0
    set names [dict keys $states]

    # start from an explicit step
    set supply [dict get $circuit supply]
    set x [concat [list [expr {$vout + ($out0 * $dt + [dict get $circuit coupling] * ($g1 - $g0)) / $ctotal}]] \
        [lmap name $names {expr {[dict get $states $name] + [dict get $into0 $name] * $dt / [dict get $nodes $name]}}]]
    set x [lmap value $x {expr {min(max($value, -0.2 * $supply), 1.2 * $supply)}}]
    set count [llength $x]
    set matrix {}
    for {set pass 0} {$pass < $newton_limit} {incr pass} {
        set trial_states {}
        foreach name $names value [lrange $x 1 end] { dict set trial_states $name $value }
        set r [residuals $circuit $ctotal $vout $states $out0 $into0 $g0 $g1 $dt [lindex $x 0] $trial_states $weight]
        if {$r eq {}} { return {} }

        # build the Jacobian by differences on the first pass (on every pass
        # when fresh)
        if {$pass == 0 || $fresh} {
            set columns {}
            for {set j 0} {$j < $count} {incr j} {
                set h 1e-6
                set shifted [lreplace $x $j $j [expr {[lindex $x $j] + $h}]]
                set shifted_states {}
                foreach name $names value [lrange $shifted 1 end] { dict set shifted_states $name $value }
                set rh [residuals $circuit $ctotal $vout $states $out0 $into0 $g0 $g1 $dt \
                    [lindex $shifted 0] $shifted_states $weight]
                if {$rh eq {}} { return {} }
                lappend columns [lmap a $rh b $r {expr {($a - $b) / $h}}]
            }
            set matrix {}
            for {set i 0} {$i < $count} {incr i} { lappend matrix [lmap column $columns {lindex $column $i}] }
        }
        set delta [solve $matrix [lmap value $r {expr {-$value}}]]
        if {$delta eq {}} { return {} }
        set x [lmap a $x b $delta {expr {$a + $b}}]
        set moved 0.0
        foreach b $delta { set moved [expr {max($moved, abs($b))}] }
        if {$moved < 1e-7} {
            set next_states {}
            foreach name $names value [lrange $x 1 end] { dict set next_states $name $value }
            return [list [lindex $x 0] $next_states]
        }
    }
    return {}
}

# DC state at the edge's first vector: a settling run of 1 us with the gate
# held and 1 pF on the output, which leaves the DC state where it is, by
# backward Euler, which damps the stiff internal nodes where the trapezoidal
# rule would ring; the steps grow while they converge.
proc lipole::timing::settle {circuit} {
    set load 1e-12
    variable settle_time
    variable settle_steps
    set supply [dict get $circuit supply]
    set vout [expr {[dict get $circuit edge] eq "fall" ? $supply : 0.0}]
    set states {}
    dict for {name capacitance} [dict get $circuit nodes] {
        set network [lindex [split $name :] 0]
        dict set states $name [expr {$network eq "pulldown" ? 0.5 * $vout : 0.5 * ($vout + $supply)}]
    }
    set t 0.0
    set dt 1e-12
    for {set count 0} {$count < $settle_steps} {incr count} {
        set next [step $circuit $load $vout $states $t $dt {{1.0 0.0} {2.0 1.0}} 1 1.0]
        if {$next eq {}} {
            set dt [expr {0.25 * $dt}]
            if {$dt < 1e-15} { error "the circuit has no DC state at the edge's first vector" }
            continue
        }
        lassign $next vout states
        set t [expr {$t + $dt}]
        if {$t > $settle_time} { return [list $vout $states] }
        set dt [expr {$dt * 2.0}]
    }
    error "the circuit did not settle at the edge's first vector within $settle_steps steps"
}

# Delay and slew of one edge into a lumped load, in s: the stage's gate
# follows wave (see gate_at; ramp_wave gives a straight ramp), the input's
# 50% point is at input_mid, and the output is measured by the thresholds
# (shares of the supply: output, slew lower and upper). The edge starts from
# start ({vout states}, the circuit's settled state) or settles first. With
# levels (shares of the output's swing), a third value lists the time at
# which the output passes each. With record, the named variable receives
# the output's waveform, a list of {time voltage} at every step taken.
proc lipole::timing::integrate {circuit load input_mid wave thresholds {start {}} {levels {}} {record {}}} {
    variable step_share
    variable ramp_share
    variable step_limit
    check_wave $wave
    set wave_begin [lindex $wave 0 0]
    set wave_end [lindex $wave end 0]
    set supply [dict get $circuit supply]
    lassign $thresholds middle lower upper
    if {$start eq {}} { set start [settle $circuit] }
    lassign $start vout states
    set falling [expr {[dict get $circuit edge] eq "fall"}]
    set marks [list [expr {$upper * $supply}] [expr {$middle * $supply}] [expr {$lower * $supply}]]
    if {!$falling} { set marks [lreverse $marks] }
    foreach level $levels {
        lappend marks [expr {($falling ? 1.0 - $level : $level) * $supply}]
    }
    set marks [lsort -unique -real $marks]
    set crossed {}
    set t 0.0
    set span [expr {$wave_end - $wave_begin}]
    set dt [expr {min(0.05 * $span, 1e-12)}]
    set limit [expr {$step_share * $supply}]
    set ends [lmap point $wave {lindex $point 0}]
    if {$record ne {}} {
        upvar 1 $record points
        set points [list [list $t $vout]]
    }
    for {set count 0} {$count < $step_limit} {incr count} {

        # keep a step on the gate's move to a share of it, since the
        # output's change alone lets a step grow across the turning-on, and
        # land on the waveform's corners
        if {$t >= $wave_begin && $t < $wave_end} {
            set dt [expr {min($dt, $ramp_share * $span)}]
        }
        foreach corner $ends {
            if {$t < $corner - 1e-18 && $t + $dt > $corner} { set dt [expr {$corner - $t}] }
        }
        set next [step $circuit $load $vout $states $t $dt $wave]
        if {$next eq {} || abs([lindex $next 0] - $vout) > $limit} {
            set dt [expr {0.5 * $dt}]
            if {$dt < 1e-18} { error "the step shrank below 1e-18 s at [format %.4g $t] s" }
            continue
        }
        lassign $next vnext states_next

        # note each threshold the output passes
        foreach mark $marks {
            if {[dict exists $crossed $mark]} continue
            if {($falling && $vnext <= $mark && $vout > $mark) || (!$falling && $vnext >= $mark && $vout < $mark)} {
                dict set crossed $mark [expr {$t + $dt * ($vout - $mark) / ($vout - $vnext)}]
            }
        }
        set t [expr {$t + $dt}]
        set change [expr {abs($vnext - $vout)}]
        set vout $vnext
        set states $states_next
        if {$record ne {}} { lappend points [list $t $vout] }
        if {[dict size $crossed] == [llength $marks] && $t > $wave_end} {
            set first [dict get $crossed [expr {($falling ? $upper : $lower) * $supply}]]
            set mid [dict get $crossed [expr {$middle * $supply}]]
            set last [dict get $crossed [expr {($falling ? $lower : $upper) * $supply}]]
            set result [list [expr {$mid - $input_mid}] [expr {$last - $first}]]
            if {[llength $levels]} {
                lappend result [lmap level $levels {
                    dict get $crossed [expr {($falling ? 1.0 - $level : $level) * $supply}]
                }]
            }
            return $result
        }
        if {$change < 0.25 * $limit} { set dt [expr {$dt * 1.5}] }
    }
    error "the output did not pass its thresholds within $step_limit steps"
}
