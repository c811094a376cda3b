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

# Elements of one network of an arc, each with its dipole's current table:
# {network name from to gates table}. Nets are those of the oriented tree.
# The first stage's networks take the label first_pulldown or first_pullup.
proc lipole::timing::elements {record network supply {label {}}} {
    set part [dict get $record $network]
    if {$label eq {}} { set label $network }
    set result {}
    foreach element [lipole::stack::leaves [dict get $part structure]] {
        set name [lipole::stack::name $element]
        lappend result [list $label $name [dict get $element from] [dict get $element to] \
            [dict get $element gates] [table [dict get $part devices $name parameters] $supply]]
    }
    return $result
}

# Circuit of one arc's output stage for one edge (fall: the pull-down turns
# on). The stage's gate moves; every other gate net holds its level at the
# edge's final vector. States are the output and every internal node of the
# two networks, each with its capacitance. A two-stage arc whose record holds
# its first stage is integrated stage by stage when first_fF gives the gate
# net's whole capacitance (gate) and its coupling to the input pin (input):
# the input pin moves, the first stage's networks drive the gate net, which
# is a state, and the output stage's gates follow it. The output's coupling
# and the output stage's node couplings are then to the gate net, which also
# couples back to the output.
proc lipole::timing::circuit {record edge supply output_fF coupling_fF {node_couplings_fF {}} {first_fF {}}} {
    set output [dict get $record output]
    set final [expr {$edge eq "fall" ? "pulldown" : "pullup"}]
    set first [expr {$edge eq "fall" ? "pullup" : "pulldown"}]
    set gate [dict get $record stage gate]
    set held {}
    dict for {net level} [dict get $record held $final] {
        dict set held $net [expr {$level * $supply}]
    }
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
    set circuit [dict create edge $edge output $output supply $supply \
        output_capacitance [expr {$output_fF * 1e-15}]]
    if {![dict exists $record first] || ![llength $first_fF]} {
        set from [expr {[dict get $record held $first $gate] * $supply}]
        set to [expr {[dict get $record held $final $gate] * $supply}]
        return [dict merge $circuit [dict create gate $gate held $held gate_from $from gate_to $to \
            elements $elements nodes $nodes couplings $couplings \
            coupling [expr {$coupling_fF * 1e-15}]]]
    }

    # both stages: the input pin moves and the gate net is a state
    if {![dict exists $first_fF gate] || ![dict exists $first_fF input]} {
        error "[dict get $record id]: a two-stage arc integrated stage by stage needs its gate net's capacitances"
    }
    set pin [dict get $record pin]
    set from [expr {[dict get $record $first vector $pin] * $supply}]
    set to [expr {[dict get $record $final vector $pin] * $supply}]
    set stage [dict get $record first]
    set first_final [expr {[dict get $stage pulldown vector] eq [dict get $record $final vector] ? "pulldown" : "pullup"}]
    dict unset held $gate
    dict for {net level} [dict get $stage held $first_final] {
        if {$net ne $pin} { dict set held $net [expr {$level * $supply}] }
    }
    lappend elements {*}[elements $stage pulldown $supply first_pulldown] \
        {*}[elements $stage pullup $supply first_pullup]
    set gate_couplings $couplings
    set couplings [dict map {name value} $couplings {expr {0.0}}]
    foreach network {pulldown pullup} {
        dict for {net capacitance} [dict get $stage $network capacitances_fF] {
            dict set nodes first_$network:$net [expr {$capacitance * 1e-15}]
            dict set couplings first_$network:$net 0.0
            dict set gate_couplings first_$network:$net 0.0
        }
    }
    dict set nodes gate:$gate [expr {[dict get $first_fF gate] * 1e-15}]
    dict set couplings gate:$gate [expr {[dict get $first_fF input] * 1e-15}]
    dict set gate_couplings gate:$gate 0.0

    # start the gate net at its level at the edge's first vector
    set level [expr {[dict get $record held $first $gate] * $supply}]
    set initial [dict create gate:$gate $level]
    foreach network {pulldown pullup} {
        dict for {net capacitance} [dict get $stage $network capacitances_fF] {
            dict set initial first_$network:$net [expr {$network eq "pulldown" ? 0.5 * $level : 0.5 * ($level + $supply)}]
        }
    }
    return [dict merge $circuit [dict create gate $pin held $held gate_from $from gate_to $to \
        elements $elements nodes $nodes couplings $couplings coupling 0.0 initial $initial \
        stage_gate gate:$gate gate_couplings $gate_couplings gate_coupling [expr {$coupling_fF * 1e-15}]]]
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

# Circuit in the form the step loop reads: lists indexed by state, with
# each element's nets coded as positions in {vout 0 supply states...} and
# as the output (-1), a state's index or neither (-2) for its currents, and
# its gate as the stage's moving gate (-1), held at a level (-2) or a state's
# index. A two-stage circuit integrated stage by stage adds the gate net's
# index, each state's coupling to it and to the output, and the output's
# coupling to it.
proc lipole::timing::compile {circuit names} {
    set supply [dict get $circuit supply]
    set gate [dict get $circuit gate]
    set output [dict get $circuit output]
    set index {}
    set position 0
    foreach name $names { dict set index $name $position; incr position }
    set elements {}
    foreach element [dict get $circuit elements] {
        lassign $element network name from to gates table
        if {$gate in $gates} {
            set gate_code -1
            set level 0.0
        } elseif {[dict exists $index gate:[lindex $gates 0]]} {
            set gate_code [dict get $index gate:[lindex $gates 0]]
            set level 0.0
        } else {
            set gate_code -2
            set level [dict get $circuit held [lindex $gates 0]]
        }
        set codes {}
        set into {}
        foreach net [list $from $to] {
            if {$net eq $output} {
                lappend codes 0
                lappend into -1
            } elseif {$net eq "VSS"} {
                lappend codes 1
                lappend into -2
            } elseif {$net eq "VDD"} {
                lappend codes 2
                lappend into -2
            } elseif {[dict exists $index $network:$net]} {
                lappend codes [expr {[dict get $index $network:$net] + 3}]
                lappend into [dict get $index $network:$net]
            } else {
                lappend codes [expr {[dict get $index gate:$net] + 3}]
                lappend into [dict get $index gate:$net]
            }
        }
        lassign $table gate_low count rows
        lappend elements [list [string match *pulldown $network] {*}$codes {*}$into $gate_code $level \
            $gate_low [expr {$count - 1 - 1e-9}] $rows]
    }
    set caps [lmap name $names {dict get $circuit nodes $name}]
    set couplings [lmap name $names {dict get $circuit couplings $name}]
    set pi {}
    if {[dict exists $circuit pi]} {
        set pi [list [dict get $circuit pi] [dict get $index pi:far]]
        if {[dict exists $circuit pi_piece]} { lappend pi {*}[dict get $circuit pi_piece] }
    }
    set stage {}
    if {[dict exists $circuit stage_gate]} {
        set stage [list [dict get $index [dict get $circuit stage_gate]] \
            [lmap name $names {expr {[dict exists $circuit gate_couplings $name] ? [dict get $circuit gate_couplings $name] : 0.0}}] \
            [lmap name $names {expr {$name eq [dict get $circuit stage_gate] ? [dict get $circuit gate_coupling] : 0.0}}] \
            [dict get $circuit gate_coupling]]
    }
    return [list $supply $elements $caps $couplings $pi [dict get $circuit coupling] \
        [dict get $circuit output_capacitance] $names $stage]
}

# Currents of a compiled circuit: {into_output into}, into a list by state.
proc lipole::timing::compiled_currents {compiled vout states vgate} {
    variable grid
    lassign $compiled supply elements
    set into_output 0.0
    set into [lrepeat [llength $states] 0.0]
    set potentials [list $vout 0.0 $supply {*}$states]
    foreach element $elements {
        lassign $element pulldown from to from_into to_into gate_code level gate_low last rows
        if {$gate_code == -1} {
            set absolute $vgate
        } elseif {$gate_code == -2} {
            set absolute $level
        } else {
            set absolute [lindex $states $gate_code]
        }
        set high [lindex $potentials $from]
        set low [lindex $potentials $to]
        if {$pulldown} {
            set vg [expr {$absolute - $low}]
            set vd [expr {$high - $low}]
        } else {
            set level_up [expr {$supply - $absolute}]
            set vg [expr {$level_up - ($supply - $low)}]
            set vd [expr {$low - $high}]
        }

        # look the current up bilinearly; a negative vd reverses the
        # device, a drive below the grid is cut off, and a point beyond the
        # grid takes the grid's edge, which only a Newton trial reaches
        set reversed [expr {$vd < 0.0}]
        if {$reversed} {
            set vg [expr {$vg - $vd}]
            set vd [expr {-$vd}]
        }
        set x [expr {($vg - $gate_low) / $grid}]
        if {$x < 0.0} {
            set current 0.0
        } else {
            set y [expr {$vd / $grid}]
            if {$x > $last} { set x $last }
            if {$y > $last} { set y $last }
            set i [expr {int($x)}]
            set j [expr {int($y)}]
            set fx [expr {$x - $i}]
            set fy [expr {$y - $j}]
            set row0 [lindex $rows $i]
            set row1 [lindex $rows [expr {$i + 1}]]
            set current [expr {(1.0 - $fx) * ((1.0 - $fy) * [lindex $row0 $j] + $fy * [lindex $row0 [expr {$j + 1}]])
                + $fx * ((1.0 - $fy) * [lindex $row1 $j] + $fy * [lindex $row1 [expr {$j + 1}]])}]
        }
        if {$reversed} { set current [expr {-$current}] }
        if {!$pulldown} { set current [expr {-$current}] }
        if {$from_into == -1} {
            set into_output [expr {$into_output - $current}]
        } elseif {$from_into >= 0} {
            lset into $from_into [expr {[lindex $into $from_into] - $current}]
        }
        if {$to_into == -1} {
            set into_output [expr {$into_output + $current}]
        } elseif {$to_into >= 0} {
            lset into $to_into [expr {[lindex $into $to_into] + $current}]
        }
    }
    set pi [lindex $compiled 4]
    if {[llength $pi]} {
        lassign $pi conductance far
        set current [expr {($vout - [lindex $states $far]) * $conductance}]
        set into_output [expr {$into_output - $current}]
        lset into $far [expr {[lindex $into $far] + $current}]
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

# Solve a small dense system by Gaussian elimination with partial pivoting;
# empty when it is singular.
proc lipole::timing::solve {matrix values} {
    set factors [factor $matrix]
    if {$factors eq {}} { return {} }
    return [substitute $factors $values]
}

# Gaussian elimination of a small dense matrix with partial pivoting, kept
# as {steps rows} so that the Newton passes of a step, which share one
# Jacobian, solve by substitution alone. Each step of a column is {pivot
# {row factor ...}}, and rows is the eliminated matrix. Empty when the
# matrix is singular.
proc lipole::timing::factor {matrix} {
    set count [llength $matrix]
    set steps {}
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
        set eliminated {}
        for {set row [expr {$column + 1}]} {$row < $count} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / $lead}]
            if {$factor == 0.0} continue
            lset matrix $row [lmap a [lindex $matrix $row] b $head {expr {$a - $factor * $b}}]
            lappend eliminated $row $factor
        }
        lappend steps [list $pivot $eliminated]
    }
    return [list $steps $matrix]
}

# Solution of a factored system for one right-hand side, by the same
# operations that the elimination of the augmented matrix takes.
proc lipole::timing::substitute {factors values} {
    lassign $factors steps matrix
    set count [llength $values]
    set column 0
    foreach step $steps {
        lassign $step pivot eliminated
        if {$pivot != $column} {
            set swap [lindex $values $pivot]
            lset values $pivot [lindex $values $column]
            lset values $column $swap
        }
        set head [lindex $values $column]
        foreach {row factor} $eliminated {
            lset values $row [expr {[lindex $values $row] - $factor * $head}]
        }
        incr column
    }
    set result [lrepeat $count 0.0]
    for {set row [expr {$count - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $values $row]
        for {set column [expr {$row + 1}]} {$column < $count} {incr column} {
            set sum [expr {$sum - [lindex $matrix $row $column] * [lindex $result $column]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Residuals of the trapezoidal rule (weight 0.5 on each end of the step) or
# of backward Euler (weight 1 on the new end) at a trial, the output first
# and then each state, or empty where a current cannot be taken.
proc lipole::timing::compiled_residuals {compiled ctotal vout states out0 into0 g0 g1 dt trial {weight 0.5}} {
    set trial_states [lrange $trial 1 end]
    set next [compiled_currents $compiled [lindex $trial 0] $trial_states $g1]
    if {$next eq {}} { return {} }
    lassign $next out1 into1
    lassign $compiled supply elements caps couplings pi coupling output_capacitance names stage
    set old [expr {1.0 - $weight}]
    if {[llength $stage]} { return [stage_residuals $compiled $ctotal $vout $states $out0 $into0 $g0 $g1 $dt $trial \
        $out1 $into1 $weight] }
    set values [list [expr {$ctotal * ([lindex $trial 0] - $vout) - $coupling * ($g1 - $g0)
        - $dt * ($old * $out0 + $weight * $out1)}]]
    set far [expr {[llength $pi] > 2 ? [lindex $pi 1] : -1}]
    set index 0
    foreach value $trial_states before $states capacitance $caps node_coupling $couplings \
            current0 $into0 current1 $into1 {
        set charge [expr {$capacitance * ($value - $before)}]
        if {$index == $far} {
            lassign $pi conductance far extra level sign
            set charge [expr {$charge + $sign * $extra * (max(0.0, $sign * ($value - $level)) - max(0.0, $sign * ($before - $level)))}]
        }
        lappend values [expr {$charge - $node_coupling * ($g1 - $g0)
            - $dt * ($old * $current0 + $weight * $current1)}]
        incr index
    }
    return $values
}

# Residuals of a circuit integrated stage by stage: those of the single
# stage, with each state's coupling to the gate net and to the output, and
# the output's coupling to the gate net.
proc lipole::timing::stage_residuals {compiled ctotal vout states out0 into0 g0 g1 dt trial out1 into1 weight} {
    lassign $compiled supply elements caps couplings pi coupling output_capacitance names stage
    lassign $stage gate_index gate_couplings output_couplings output_gate_coupling
    set old [expr {1.0 - $weight}]
    set trial_states [lrange $trial 1 end]
    set moved [expr {[lindex $trial_states $gate_index] - [lindex $states $gate_index]}]
    set swing [expr {[lindex $trial 0] - $vout}]
    set values [list [expr {$ctotal * $swing - $coupling * ($g1 - $g0) - $output_gate_coupling * $moved
        - $dt * ($old * $out0 + $weight * $out1)}]]
    set far [expr {[llength $pi] > 2 ? [lindex $pi 1] : -1}]
    set index 0
    foreach value $trial_states before $states capacitance $caps node_coupling $couplings \
            gate_coupling $gate_couplings output_coupling $output_couplings current0 $into0 current1 $into1 {
        set charge [expr {$capacitance * ($value - $before)}]
        if {$index == $far} {
            lassign $pi conductance far extra level sign
            set charge [expr {$charge + $sign * $extra * (max(0.0, $sign * ($value - $level)) - max(0.0, $sign * ($before - $level)))}]
        }
        lappend values [expr {$charge - $node_coupling * ($g1 - $g0) - $gate_coupling * $moved
            - $output_coupling * $swing - $dt * ($old * $current0 + $weight * $current1)}]
        incr index
    }
    return $values
}

# One step of a compiled circuit with its states as a list: {vout states}
# or empty when the step does not converge.
proc lipole::timing::compiled_step {compiled circuit load vout states t dt wave {fresh 0} {weight 0.5}} {
    variable newton_limit
    lassign $compiled supply elements caps couplings pi coupling output_capacitance
    set ctotal [expr {$output_capacitance + $load}]
    set g0 [gate_at $circuit $wave $t]
    set g1 [gate_at $circuit $wave [expr {$t + $dt}]]
    set now [compiled_currents $compiled $vout $states $g0]
    if {$now eq {}} { return {} }
    lassign $now out0 into0

    # start from an explicit step
    set x [list [expr {$vout + ($out0 * $dt + $coupling * ($g1 - $g0)) / $ctotal}]]
    foreach value $states current $into0 capacitance $caps {
        lappend x [expr {$value + $current * $dt / $capacitance}]
    }
    set x [lmap value $x {expr {min(max($value, -0.2 * $supply), 1.2 * $supply)}}]
    set count [llength $x]
    set matrix {}
    for {set pass 0} {$pass < $newton_limit} {incr pass} {
        set r [compiled_residuals $compiled $ctotal $vout $states $out0 $into0 $g0 $g1 $dt $x $weight]
        if {$r eq {}} { return {} }

        # build the Jacobian by differences on the first pass (on every pass
        # when fresh)
        if {$pass == 0 || $fresh} {
            set columns {}
            for {set j 0} {$j < $count} {incr j} {
                set h 1e-6
                set shifted [lreplace $x $j $j [expr {[lindex $x $j] + $h}]]
                set rh [compiled_residuals $compiled $ctotal $vout $states $out0 $into0 $g0 $g1 $dt \
                    $shifted $weight]
                if {$rh eq {}} { return {} }
                lappend columns [lmap a $rh b $r {expr {($a - $b) / $h}}]
            }
            set matrix {}
            for {set i 0} {$i < $count} {incr i} { lappend matrix [lmap column $columns {lindex $column $i}] }
            set factors [factor $matrix]
            if {$factors eq {}} { return {} }
        }
        set delta [substitute $factors [lmap value $r {expr {-$value}}]]
        set x [lmap a $x b $delta {expr {$a + $b}}]
        set moved 0.0
        foreach b $delta { set moved [expr {max($moved, abs($b))}] }
        if {$moved < 1e-7} {
            return [list [lindex $x 0] [lrange $x 1 end]]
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
        if {[dict exists $circuit initial $name]} {
            dict set states $name [dict get $circuit initial $name]
        } else {
            dict set states $name [expr {$network eq "pulldown" ? 0.5 * $vout : 0.5 * ($vout + $supply)}]
        }
    }
    set names [dict keys $states]
    set compiled [compile $circuit $names]
    set values [dict values $states]
    set t 0.0
    set dt 1e-12
    for {set count 0} {$count < $settle_steps} {incr count} {
        set next [compiled_step $compiled $circuit $load $vout $values $t $dt {{1.0 0.0} {2.0 1.0}} 1 1.0]
        if {$next eq {}} {
            set dt [expr {0.25 * $dt}]
            if {$dt < 1e-15} { error "the circuit has no DC state at the edge's first vector" }
            continue
        }
        lassign $next vout values
        set t [expr {$t + $dt}]
        if {$t > $settle_time} {
            set states {}
            foreach name $names value $values { dict set states $name $value }
            return [list $vout $states]
        }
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
# the output's waveform, a list of {time voltage} at every step taken, and
# with watch, the states' voltages as {time v...} in the order of start.
proc lipole::timing::integrate {circuit load input_mid wave thresholds {start {}} {levels {}} {record {}} {watch {}}} {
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
    set compiled [compile $circuit [dict keys $states]]
    set states [dict values $states]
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
    if {$watch ne {}} {
        upvar 1 $watch watched
        set watched [list [list $t {*}$states]]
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
        set next [compiled_step $compiled $circuit $load $vout $states $t $dt $wave]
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
        if {$watch ne {}} { lappend watched [list $t {*}$states] }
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
