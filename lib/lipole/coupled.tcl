# Driver and whole tree integrated together

namespace eval lipole::dcalc {
    # step rule: the change of the pin and of every sink per step, a share
    # of the supply, and the step's share of the gate's move, each scaled
    # by the run's scale; halving the scale is the settling check
    variable coupled_step_share 0.02
    variable coupled_ramp_share 0.1
    variable coupled_step_limit 200000

    # a receiver's switch is placed in its step within this share of the
    # swing, in at most switch_passes cuts
    variable switch_share 1e-6
    variable switch_passes 8

    # eliminations kept for this many step lengths at most
    variable kept_lengths 64
}

# Shape of a tree for the coupled integration: the ladder in SI units (S,
# F), its pins (the driver's node first, then each receiver's node once)
# and the links that the elimination of every other node walks. Inner
# links join two eliminated nodes, boundary links an eliminated node to a
# pin, and pin links two pins.
proc lipole::dcalc::shape {ladder} {
    set parents [dict get $ladder parents]
    set count [llength $parents]
    set conductances [lmap g [dict get $ladder conductances] {expr {$g * 1e-3}}]
    set caps [lmap c [dict get $ladder caps] {expr {$c * 1e-15}}]
    set pins [list 0]
    dict for {instance node} [dict get $ladder sinks] {
        if {$node ni $pins} { lappend pins $node }
    }
    set role [lrepeat $count -1]
    set position 0
    foreach node $pins { lset role $node $position; incr position }

    # sort every link
    set degree [lrepeat $count 0.0]
    set inner {}
    set order {}
    set neighbours [lrepeat [llength $pins] {}]
    set pin_links {}
    for {set i 1} {$i < $count} {incr i} {
        set p [lindex $parents $i]
        set g [lindex $conductances $i]
        lset degree $i [expr {[lindex $degree $i] + $g}]
        lset degree $p [expr {[lindex $degree $p] + $g}]
        set i_pin [lindex $role $i]
        set p_pin [lindex $role $p]
        if {$i_pin < 0 && $p_pin < 0} {
            lappend inner $i $p $g
            lappend order $i $p $g
        } elseif {$i_pin < 0} {
            lappend order $i -1 $g
            lset neighbours $p_pin [concat [lindex $neighbours $p_pin] [list $i $g]]
        } elseif {$p_pin < 0} {
            lset neighbours $i_pin [concat [lindex $neighbours $i_pin] [list $p $g]]
        } else {
            lappend pin_links $i_pin $p_pin $g
        }
    }
    set reverse [concat {*}[lreverse [lmap {i p g} $inner {list $i $p $g}]]]
    return [dict create count $count parents $parents conductances $conductances caps $caps degree $degree \
        pins $pins role $role reverse $reverse order $order neighbours $neighbours pin_links $pin_links]
}

# Solve the eliminated nodes' equations for a right side b (one value a
# node; the pins' values are not read), with their pivots: the leaves are
# folded into their parents, then the nodes are solved out from the pins.
proc lipole::dcalc::forest_solve {shape pivots b} {
    foreach {i p g} [dict get $shape reverse] {
        lset b $p [expr {[lindex $b $p] + $g * [lindex $b $i] / [lindex $pivots $i]}]
    }
    set x [lrepeat [dict get $shape count] 0.0]
    foreach {i p g} [dict get $shape order] {
        if {$p < 0} {
            lset x $i [expr {[lindex $b $i] / [lindex $pivots $i]}]
        } else {
            lset x $i [expr {([lindex $b $i] + $g * [lindex $x $p]) / [lindex $pivots $i]}]
        }
    }
    return $x
}

# Elimination of a tree for one step length, k2 = 2 / h: the pivots of the
# eliminated nodes, the dense system S over the pins (2 C / h plus the
# conductances, with every other node eliminated) and, for each pin, the
# eliminated nodes' response to one volt on it, which the step takes
# back out.
proc lipole::dcalc::eliminate {shape k2} {
    set pivots [lmap c [dict get $shape caps] d [dict get $shape degree] {expr {$c * $k2 + $d}}]
    foreach {i p g} [dict get $shape reverse] {
        lset pivots $p [expr {[lindex $pivots $p] - $g * $g / [lindex $pivots $i]}]
    }
    set pins [dict get $shape pins]
    set size [llength $pins]
    set count [dict get $shape count]
    set neighbours [dict get $shape neighbours]
    set responses {}
    foreach q [lsearch -all $pins *] {
        set b [lrepeat $count 0.0]
        foreach {n g} [lindex $neighbours $q] { lset b $n [expr {[lindex $b $n] + $g}] }
        lappend responses [forest_solve $shape $pivots $b]
    }

    # the pins' own rows
    set matrix {}
    foreach r [lsearch -all $pins *] node $pins {
        set row [lrepeat $size 0.0]
        lset row $r [expr {[lindex [dict get $shape caps] $node] * $k2 + [lindex [dict get $shape degree] $node]}]
        foreach q [lsearch -all $pins *] response $responses {
            set sum 0.0
            foreach {n g} [lindex $neighbours $r] { set sum [expr {$sum + $g * [lindex $response $n]}] }
            lset row $q [expr {[lindex $row $q] - $sum}]
        }
        lappend matrix $row
    }
    foreach {r q g} [dict get $shape pin_links] {
        lset matrix $r $q [expr {[lindex $matrix $r $q] - $g}]
        lset matrix $q $r [expr {[lindex $matrix $q $r] - $g}]
    }
    return [dict create pivots $pivots matrix $matrix responses $responses]
}

# Right sides of a step from the tree's voltages: each node's 2 C v / h
# plus the currents that its links carry into it, with the eliminated
# nodes solved at zero on every pin. Returns {rights solved}, the pins'
# reduced right sides and the eliminated nodes' part of the next voltages.
proc lipole::dcalc::reduce_rights {shape elimination voltages k2} {
    set rights [lmap c [dict get $shape caps] v $voltages {expr {$c * $k2 * $v}}]
    set i 0
    foreach p [lrange [dict get $shape parents] 1 end] g [lrange [dict get $shape conductances] 1 end] \
            v [lrange $voltages 1 end] {
        incr i
        set flow [expr {$g * ([lindex $voltages $p] - $v)}]
        lset rights $i [expr {[lindex $rights $i] + $flow}]
        lset rights $p [expr {[lindex $rights $p] - $flow}]
    }
    set solved [forest_solve $shape [dict get $elimination pivots] $rights]
    set reduced {}
    foreach node [dict get $shape pins] links [dict get $shape neighbours] {
        set sum [lindex $rights $node]
        foreach {n g} $links { set sum [expr {$sum + $g * [lindex $solved $n]}] }
        lappend reduced $sum
    }
    return [list $reduced $solved]
}

# Every node's next voltage from the pins' solved voltages.
proc lipole::dcalc::expand {shape elimination solved pin_voltages} {
    set next $solved
    foreach response [dict get $elimination responses] v $pin_voltages {
        set next [lmap a $next b $response {expr {$a + $b * $v}}]
    }
    foreach node [dict get $shape pins] v $pin_voltages { lset next $node $v }
    return $next
}

# Charge (C) that the receivers on a pin have taken at a voltage, from
# their summed capacitances {low high} (F), low up to switch of the swing
# and high beyond it.
proc lipole::dcalc::held_charge {pair from swing switch v} {
    lassign $pair low high
    return [expr {$swing * [pin_charge $low $high $switch [expr {($v - $from) / $swing}]]}]
}

# Residuals of a coupled step at a trial {pins... states...}: for each pin
# its row of the reduced tree less the reduced right side, with its
# receivers' charge, the driver's pin also with the cell's output
# capacitance, the coupling from its gate and the trapezoidal mean of the
# driver's current; for each state of the cell the timing model's own.
proc lipole::dcalc::coupled_residuals {compiled matrix reduced loads old_pins old_states out0 into0 g0 g1 k2
        from swing switch trial} {
    set size [llength $reduced]
    set pins [lrange $trial 0 [expr {$size - 1}]]
    set states [lrange $trial $size end]
    lassign [lipole::timing::compiled_currents $compiled [lindex $pins 0] $states $g1] out1 into1
    lassign $compiled supply elements caps couplings pi coupling output_capacitance names stage
    set values {}
    foreach row $matrix right $reduced pair $loads v $pins before $old_pins {
        set sum [expr {-$right}]
        foreach a $row x $pins { set sum [expr {$sum + $a * $x}] }
        if {$pair ne {}} {
            set sum [expr {$sum + $k2 * ([held_charge $pair $from $swing $switch $v]
                - [held_charge $pair $from $swing $switch $before])}]
        }
        lappend values $sum
    }
    set output_move [expr {[lindex $pins 0] - [lindex $old_pins 0]}]
    lset values 0 [expr {[lindex $values 0] + $k2 * ($output_capacitance * $output_move
        - $coupling * ($g1 - $g0)) - $out0 - $out1}]
    if {![llength $stage]} {
        foreach value $states before $old_states capacitance $caps node_coupling $couplings \
                current0 $into0 current1 $into1 {
            lappend values [expr {$k2 * ($capacitance * ($value - $before) - $node_coupling * ($g1 - $g0))
                - $current0 - $current1}]
        }
        return $values
    }

    # a gate net between two stages couples to the output and its nodes
    lassign $stage gate_index gate_couplings output_couplings output_gate_coupling
    set gate_move [expr {[lindex $states $gate_index] - [lindex $old_states $gate_index]}]
    lset values 0 [expr {[lindex $values 0] - $k2 * $output_gate_coupling * $gate_move}]
    foreach value $states before $old_states capacitance $caps node_coupling $couplings \
            gate_coupling $gate_couplings output_coupling $output_couplings current0 $into0 current1 $into1 {
        lappend values [expr {$k2 * ($capacitance * ($value - $before) - $node_coupling * ($g1 - $g0)
            - $gate_coupling * $gate_move - $output_coupling * $output_move) - $current0 - $current1}]
    }
    return $values
}

# One coupled step of length h from the pins' and states' voltages: the
# next pins and states, or empty where Newton's passes reach their count.
# The Jacobian is taken by differences on the first pass only.
proc lipole::dcalc::coupled_newton {compiled elimination reduced loads old_pins old_states g0 g1 k2
        from swing switch} {
    set newton_limit $lipole::timing::newton_limit
    lassign [lipole::timing::compiled_currents $compiled [lindex $old_pins 0] $old_states $g0] out0 into0
    set matrix [dict get $elimination matrix]
    set fixed [list $compiled $matrix $reduced $loads $old_pins $old_states $out0 $into0 $g0 $g1 $k2 \
        $from $swing $switch]
    set x [concat $old_pins $old_states]
    set count [llength $x]
    for {set pass 0} {$pass < $newton_limit} {incr pass} {
        set r [coupled_residuals {*}$fixed $x]
        if {$pass == 0} {
            set columns {}
            for {set j 0} {$j < $count} {incr j} {
                set shifted [lreplace $x $j $j [expr {[lindex $x $j] + 1e-6}]]
                set rh [coupled_residuals {*}$fixed $shifted]
                lappend columns [lmap a $rh b $r {expr {($a - $b) / 1e-6}}]
            }
            set jacobian {}
            for {set i 0} {$i < $count} {incr i} { lappend jacobian [lmap column $columns {lindex $column $i}] }
            set factors [lipole::timing::factor $jacobian]
            if {$factors eq {}} { return {} }
        }
        set delta [lipole::timing::substitute $factors [lmap value $r {expr {-$value}}]]
        set x [lmap a $x b $delta {expr {$a + $b}}]
        set moved 0.0
        foreach b $delta { set moved [expr {max($moved, abs($b))}] }
        if {$moved < 1e-7} {
            set size [llength $old_pins]
            return [list [lrange $x 0 [expr {$size - 1}]] [lrange $x $size end]]
        }
    }
    return {}
}

# The driver and the whole tree integrated together, one side state's
# stage on one edge, with its input a straight ramp {slew_ps S} or a
# waveform {wave {{t v} ...}}. Every node of the tree that is neither the
# driver's pin nor a receiver's pin is eliminated at every step, and the
# dense system over the pins and the cell's own states is solved by
# Newton's passes. A receiver pin takes capacitance low (fF) up to switch
# of its swing and high beyond it (caps: INSTANCE -> {low high}), and a
# step in which a pin with two capacitances passes its switch is cut where
# it does. The step limits the change of the driver's pin and of every
# sink to a share of the supply and the step's share of the gate's move,
# each times scale. Returns a dict of input_mid (ps), pin (the driver
# pin's times at the marks, ps), sinks INSTANCE -> times at the marks
# (ps), steps and wave {{t_ps v} ...}, the driver's pin at every step.
proc lipole::dcalc::coupled {context id edge input ladder caps marks switch scale} {
    variable coupled_step_share
    variable coupled_ramp_share
    variable coupled_step_limit
    variable switch_share
    variable switch_passes
    variable kept_lengths
    if {![string is double -strict $scale] || $scale <= 0.0} { error "the step's scale must be a positive number, not $scale" }
    set circuit [dict get $context circuits $id $edge]
    set supply [dict get $circuit supply]
    lassign [expr {$edge eq "fall" ? [list $supply 0.0] : [list 0.0 $supply]}] from to
    set swing [expr {$to - $from}]
    set marks [lsort -real $marks]

    # tree, pins and the receivers on each pin
    set shape [shape $ladder]
    set pins [dict get $shape pins]
    set loads [lrepeat [llength $pins] {}]
    set kinked [lrepeat [llength $pins] 0]
    dict for {instance node} [dict get $ladder sinks] {
        lassign [receiver_caps $caps $instance] low high
        set position [lindex [dict get $shape role] $node]
        set pair [lindex $loads $position]
        if {$pair eq {}} { set pair {0.0 0.0} }
        lset loads $position [list [expr {[lindex $pair 0] + $low * 1e-15}] [expr {[lindex $pair 1] + $high * 1e-15}]]
        if {$low != $high} { lset kinked $position 1 }
    }

    # the gate's waveform, started no later than the input's first move
    lassign [input_wave $context $id $edge $input] input_mid wave
    set offset [expr {min(0.0, [lindex $wave 0 0] - 1e-12)}]
    set wave [lmap point $wave {list [expr {[lindex $point 0] - $offset}] [lindex $point 1]}]
    lipole::timing::check_wave $wave
    set wave_begin [lindex $wave 0 0]
    set wave_end [lindex $wave end 0]
    set span [expr {$wave_end - $wave_begin}]
    set ends [lmap point $wave {lindex $point 0}]

    # start every node at the settled output, the cell at its settled states
    lassign [dict get $context settled $id $edge] vout settled
    set compiled [lipole::timing::compile $circuit [dict keys $settled]]
    set states [dict values $settled]
    set voltages [lrepeat [dict get $shape count] $vout]
    set pin_voltages [lrepeat [llength $pins] $vout]
    set labels [concat [list {}] [dict keys [dict get $ladder sinks]]]
    set roles [lmap node [concat [list 0] [dict values [dict get $ladder sinks]]] {
        lindex [dict get $shape role] $node
    }]
    set times {}
    set t 0.0
    set dt [expr {min(0.05 * $span, 1e-12) * $scale}]
    set limit [expr {$coupled_step_share * $supply * $scale}]
    set kept {}
    set points {}
    lappend points [list [expr {($t + $offset) * 1e12}] $vout]
    for {set count 0} {$count < $coupled_step_limit} {incr count} {
        if {$t >= $wave_begin && $t < $wave_end} {
            set dt [expr {min($dt, $coupled_ramp_share * $span * $scale)}]
        }
        foreach corner $ends {
            if {$t < $corner - 1e-18 && $t + $dt > $corner} { set dt [expr {$corner - $t}] }
        }

        # take the step, cut where a pin of two capacitances passes its switch
        # The cut is found by secants on the step's length through the pin's
        # share of its swing, started from the step's start, because the
        # pin bends in the step and a straight cut alone approaches its
        # crossing slowly from one side.
        set h $dt
        set next {}
        set tried {}
        set target -1
        for {set pass 0} {$pass <= $switch_passes} {incr pass} {
            set k2 [expr {2.0 / $h}]
            if {![dict exists $kept $k2]} {
                if {[dict size $kept] >= $kept_lengths} { set kept {} }
                dict set kept $k2 [eliminate $shape $k2]
            }
            set elimination [dict get $kept $k2]
            set g0 [lipole::timing::gate_at $circuit $wave $t]
            set g1 [lipole::timing::gate_at $circuit $wave [expr {$t + $h}]]
            lassign [reduce_rights $shape $elimination $voltages $k2] reduced solved
            set next [coupled_newton $compiled $elimination $reduced $loads $pin_voltages $states $g0 $g1 $k2 \
                $from $swing $switch]
            if {$next eq {}} break
            set first -1
            set share 1.0
            foreach before $pin_voltages after [lindex $next 0] kink $kinked position [lsearch -all $kinked *] {
                if {!$kink} continue
                set p0 [expr {($before - $from) / $swing}]
                set p1 [expr {($after - $from) / $swing}]
                if {$p0 < $switch - $switch_share && $p1 > $switch + $switch_share
                        && ($switch - $p0) / ($p1 - $p0) < $share} {
                    set share [expr {($switch - $p0) / ($p1 - $p0)}]
                    set first $position
                }
            }
            if {$first < 0} break
            if {$pass == $switch_passes} {
                error "a receiver's switch could not be placed in the step at [format %.4g [expr {$t * 1e12}]] ps"
            }
            if {$first != $target} {
                set target $first
                set before [lindex $pin_voltages $target]
                set tried [list [list 0.0 [expr {($before - $from) / $swing - $switch}]]]
            }
            lappend tried [list $h [expr {([lindex $next 0 $target] - $from) / $swing - $switch}]]
            lassign [lindex $tried end-1] h0 f0
            lassign [lindex $tried end] h1 f1
            set h [expr {$h1 - $f1 * ($h1 - $h0) / ($f1 - $f0)}]
            if {$h <= 0.0 || $h >= $h1} { set h [expr {0.5 * $h1}] }
        }
        set change 0.0
        if {$next ne {}} {
            foreach before $pin_voltages after [lindex $next 0] {
                set change [expr {max($change, abs($after - $before))}]
            }
        }
        if {$next eq {} || $change > $limit} {
            set dt [expr {0.5 * $dt}]
            if {$dt < 1e-18} { error "the step shrank below 1e-18 s at [format %.4g $t] s" }
            continue
        }

        # note each mark the pins pass
        lassign $next pins_next states
        set voltages [expand $shape $elimination $solved $pins_next]
        set t_next [expr {$t + $h}]
        foreach label $labels role $roles {
            set v0 [lindex $pin_voltages $role]
            set v1 [lindex $pins_next $role]
            set p0 [expr {($v0 - $from) / $swing}]
            set p1 [expr {($v1 - $from) / $swing}]
            foreach mark $marks {
                if {[dict exists $times $label $mark]} continue
                if {$p1 >= $mark && $p0 < $mark} {
                    dict set times $label $mark [crossing $t $p0 $t_next $p1 $mark]
                }
            }
        }
        set pin_voltages $pins_next
        set t $t_next
        lappend points [list [expr {($t + $offset) * 1e12}] [lindex $pin_voltages 0]]
        set finished [expr {$t > $wave_end && [dict size $times] == [llength $labels]}]
        if {$finished} {
            dict for {label passed} $times {
                if {[dict size $passed] < [llength $marks]} { set finished 0 }
            }
        }
        if {$finished} {
            set result [dict create input_mid [expr {($input_mid) * 1e12}] steps $count \
                pin [lmap mark $marks {expr {([dict get $times {} $mark] + $offset) * 1e12}}]]
            dict set result sinks [dict map {instance node} [dict get $ladder sinks] {
                lmap mark $marks {expr {([dict get $times $instance $mark] + $offset) * 1e12}}
            }]
            dict set result wave $points
            return $result
        }
        if {$change < 0.25 * $limit} { set dt [expr {$dt * 1.5}] }
    }
    error "the driver's pin and sinks did not pass their thresholds within $coupled_step_limit steps"
}

# Largest difference in ps between the pin's and sinks' times of two
# coupled runs.
proc lipole::dcalc::coupled_move {before after} {
    set move 0.0
    foreach a [dict get $before pin] b [dict get $after pin] { set move [expr {max($move, abs($a - $b))}] }
    dict for {instance times} [dict get $before sinks] {
        foreach a $times b [dict get $after sinks $instance] { set move [expr {max($move, abs($a - $b))}] }
    }
    return $move
}

# Coupled run with the step rule settled: run is a command prefix that
# takes a scale and gives a coupled run's result. The scale starts at 1
# and is halved until two halvings in a row each move no time of the pin
# or of a sink by more than settle_margin of settle_ps, because one
# halving can agree by chance on coarse steps and the moves do not always
# shrink steadily. A run at scale 1 that the caller already holds is
# given as first and not taken again. Returns {result scale move}: the run
# at the finest scale, that scale and the larger of the two last moves.
proc lipole::dcalc::settle {run {first {}}} {
    variable settle_ps
    variable settle_margin
    variable cut_rounds
    set scale 1.0
    set before [expr {$first eq {} ? [{*}$run $scale] : $first}]
    set moves {}
    for {set round 0} {$round < $cut_rounds} {incr round} {
        set scale [expr {0.5 * $scale}]
        set after [{*}$run $scale]
        lappend moves [coupled_move $before $after]
        set before $after
        set last [lrange $moves end-1 end]
        if {[llength $last] == 2 && [tcl::mathfunc::max {*}$last] <= $settle_margin * $settle_ps} {
            return [list $after $scale [tcl::mathfunc::max {*}$last]]
        }
    }
    error "halving the coupled run's steps still moved a figure by [format %.4f [lindex $moves end]] ps at a\
        scale of [format %.4g $scale]"
}
