# Delay calculation: driving point, far end and effective capacitance

namespace eval lipole::dcalc {
    # coupled run: the step rule's scale is halved until halving it moves
    # no time of the pin or a sink by more than settle_ps, in at most
    # cut_rounds halvings. The halving stops only where two halvings in a
    # row each moved no figure by more than settle_margin of settle_ps, so
    # that one more halving holds the rule too.
    variable settle_ps 0.05
    variable settle_margin 0.5
    variable cut_rounds 12

    # far end of a given pin waveform: the source is held at its last
    # value for at most hold_steps steps after its last point
    variable hold_steps 4000

    # receiver capacitances follow the sinks' own slews, until none moves
    # by more than cap_share, in at most cap_passes passes
    variable cap_share 0.001
    variable cap_passes 8

    # effective capacitance: passes until it moves by less than ceff_share
    variable ceff_share 0.001
    variable ceff_passes 30

    # an item's allowance: 5% of ngspice or 2 ps, whichever is larger
    variable bound_share 0.05
    variable bound_ps 2.0
}

# Tree of a net for the far end, from the network that read_spef gives:
# nodes in order from the driver pin out (a parent before its children),
# each node's parent index, its conductance to the parent in 1/kohm and its
# wire capacitance in fF, and each receiver's node index.
proc lipole::dcalc::ladder {network} {
    set tree [lipole::reduce::orient $network]
    set caps [expr {[dict exists $network caps] ? [dict get $network caps] : {}}]
    set index {}
    set nodes {}
    set parents {}
    set conductances {}
    set wire {}
    dict for {node link} $tree {
        lassign $link parent kohm
        dict set index $node [llength $nodes]
        lappend nodes $node
        if {$parent eq {}} {
            lappend parents -1
            lappend conductances 0.0
        } else {
            lappend parents [dict get $index $parent]
            lappend conductances [expr {1.0 / $kohm}]
        }
        lappend wire [expr {[dict exists $caps $node] ? double([dict get $caps $node]) : 0.0}]
    }
    set sinks {}
    dict for {instance receiver} [dict get $network receivers] {
        dict set sinks $instance [dict get $index [dict get $receiver node]]
    }
    return [dict create nodes $nodes parents $parents conductances $conductances caps $wire sinks $sinks]
}

# Charge that a receiver pin has taken at a share of its edge's swing,
# over the swing in V: low capacitance up to the switch, high beyond.
proc lipole::dcalc::pin_charge {low high switch progress} {
    if {$progress <= $switch} { return [expr {$low * $progress}] }
    return [expr {$low * $switch + $high * ($progress - $switch)}]
}

# Time at which a straight segment from (t0, p0) to (t1, p1) passes level.
proc lipole::dcalc::crossing {t0 p0 t1 p1 level} {
    if {$p1 == $p0} { return $t1 }
    return [expr {$t0 + ($t1 - $t0) * ($level - $p0) / ($p1 - $p0)}]
}

# Far end: the source waveform (a list of {time_ps volts}, rising or
# falling from `from` to `to`) applied as an ideal source at the tree's
# root, integrated by the trapezoidal rule at the source's time points,
# each interval cut into equal steps of at most `longest` ps, and held at
# its last value after its last point. Each step is solved by one pass
# from the leaves to the root and one back. A receiver pin takes
# capacitance low (fF) up to `switch` of its swing and high from there; a
# step in which a pin passes its switch is cut short where it does, so the
# change falls on the crossing. Returns INSTANCE -> list of the times (ps)
# at which the pin passes each share of its swing in marks, ascending; with
# record, also waves INSTANCE -> {{time_ps volts} ...}.
proc lipole::dcalc::far_end {ladder caps source longest from to switch marks {record 0}} {
    variable hold_steps
    if {![string is double -strict $longest] || $longest <= 0.0} { error "the longest step must be a positive number of ps, not $longest" }
    if {[llength $source] < 2} { error "the far end needs a source of two points or more" }
    set swing [expr {double($to - $from)}]
    if {$swing == 0.0} { error "the source's rails are equal" }
    set parents [dict get $ladder parents]
    set conductances [dict get $ladder conductances]
    set wire [dict get $ladder caps]
    set count [llength $parents]

    # check for a line, every node's parent the node before it
    set line 1
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $parents $i] != $i - 1} {
            set line 0
            break
        }
    }

    # receivers: instance, node and two capacitances
    set pins {}
    set zeros {}
    dict for {instance node} [dict get $ladder sinks] {
        lassign [receiver_caps $caps $instance] low high
        lappend pins [list $instance $node $low $high]
        dict set zeros $node 0.0
    }
    set marks [lsort -real $marks]

    # the source's points, each interval cut
    set points {}
    foreach point [lrange $source 1 end] previous [lrange $source 0 end-1] {
        lassign $previous t0 v0
        lassign $point t1 v1
        if {$t1 <= $t0} { error "the source's times must ascend, and $t1 follows $t0" }
        set parts [expr {max(1, int(ceil(($t1 - $t0) / $longest - 1e-9)))}]
        for {set k 1} {$k <= $parts} {incr k} {
            lappend points [list [expr {$t0 + ($t1 - $t0) * $k / double($parts)}] \
                [expr {$v0 + ($v1 - $v0) * $k / double($parts)}]]
        }
    }
    set last [lindex $source end 1]
    set h_hold $longest

    # start every node at the source's first value
    lassign [lindex $source 0] t now
    set voltages [lrepeat $count [expr {double($now)}]]
    set times {}
    set waves {}
    if {$record} {
        foreach pin $pins { dict set waves [lindex $pin 0] [list [list $t $now]] }
    }
    set index 0
    set held 0
    set kept {}
    while 1 {
        set finished [expr {[dict size $times] == [llength $pins] && [done $times $marks]}]
        if {$finished && !$record} break
        if {$index < [llength $points]} {
            lassign [lindex $points $index] target value
        } else {
            if {$finished} break
            if {[incr held] > $hold_steps} {
                error "the far end did not pass every mark within $hold_steps steps after the source's last point"
            }
            set target [expr {$t + $h_hold}]
            set value $last
            lappend points [list $target $value]
        }

        # each pin's straight piece of charge: the one it stands on
        set anchors $zeros
        set slopes {}
        set progress {}
        foreach pin $pins {
            lassign $pin instance node low high
            set v [lindex $voltages $node]
            set p [expr {($v - $from) / $swing}]
            dict set progress $instance $p
            set charge [expr {$swing * [pin_charge $low $high $switch $p]}]
            if {$p < $switch - 1e-9} {
                set slope $low
                set offset [expr {-$low * $from}]
            } else {
                set slope $high
                set offset [expr {$low * $switch * $swing - $high * ($from + $switch * $swing)}]
            }
            lappend slopes $slope
            dict set anchors $node [expr {[dict get $anchors $node] + $charge - $offset}]
        }

        # take the whole step, or cut it where the first pin passes its
        # switch, found by a few linear corrections
        set share 1.0
        for {set pass 0} {1} {incr pass} {
            set h [expr {$share * ($target - $t)}]
            set source_next [expr {$now + $share * ($value - $now)}]
            set k2 [expr {2.0 / $h}]

            # keep the pivots of each step length and set of pieces
            # The steps of one interval of the source differ in their last
            # bits and alternate between a few lengths, so the pivots of
            # every length are kept, not only the last. The store is
            # emptied when it holds 32, to bound its size.
            set key [list $k2 $slopes]
            if {![dict exists $kept $key]} {
                if {[dict size $kept] >= 32} { set kept {} }
                set extra $zeros
                foreach pin $pins slope $slopes {
                    set node [lindex $pin 1]
                    dict set extra $node [expr {[dict get $extra $node] + $slope}]
                }
                dict set kept $key [pivots $parents $conductances $wire $extra $k2 $line]
            }
            set pivots [dict get $kept $key]

            set next [tree_step $parents $conductances $wire $pivots $anchors $voltages $k2 $source_next $line]
            set shortest 1.0
            set crossed 0
            foreach pin $pins {
                lassign $pin instance node
                set p0 [dict get $progress $instance]
                set p1 [expr {([lindex $next $node] - $from) / $swing}]
                if {($p0 < $switch - 1e-9) != ($p1 < $switch - 1e-9) && abs($p1 - $switch) > 1e-9} {
                    set crossed 1
                    set shortest [expr {min($shortest, ($switch - $p0) / ($p1 - $p0))}]
                }
            }
            if {!$crossed} break
            if {$pass >= 8} { error "a receiver's switch could not be placed in the step at [format %.4g $t] ps" }
            set share [expr {$share * $shortest}]
        }

        # note the marks each pin passes
        set t_next [expr {$t + $h}]
        foreach pin $pins {
            lassign $pin instance node
            set p0 [dict get $progress $instance]
            set p1 [expr {([lindex $next $node] - $from) / $swing}]
            foreach mark $marks {
                if {[dict exists $times $instance $mark]} continue
                if {$p1 >= $mark && $p0 < $mark} {
                    dict set times $instance $mark [crossing $t $p0 $t_next $p1 $mark]
                }
            }
            if {$record} { dict lappend waves $instance [list $t_next [lindex $next $node]] }
        }
        set voltages $next
        set t $t_next
        set now $source_next
        if {$share >= 1.0} { incr index }
    }

    set result {}
    foreach pin $pins {
        set instance [lindex $pin 0]
        dict set result $instance [lmap mark $marks {dict get $times $instance $mark}]
    }
    if {$record} { return [list $result $waves] }
    return $result
}

# Capacitances {low high} of a receiver in CAPS, INSTANCE -> {low high}
# (fF), each a number of 0 or more.
proc lipole::dcalc::receiver_caps {caps instance} {
    if {![dict exists $caps $instance]} { error "receiver $instance has no capacitance" }
    lassign [dict get $caps $instance] low high
    foreach value [list $low $high] {
        if {![string is double -strict $value] || $value < 0.0} {
            error "receiver $instance: capacitance '$value' is not a number of fF of 0 or more"
        }
    }
    return [list $low $high]
}

# Whether every pin has passed every mark.
proc lipole::dcalc::done {times marks} {
    dict for {instance passed} $times {
        if {[dict size $passed] < [llength $marks]} { return 0 }
    }
    return 1
}

# Pivots of a step: each node's diagonal, 2 C / h plus its conductances,
# once its children have been eliminated into it. A pin adds the slope of
# its piece to its node's C (extra: NODE -> slope). The pivots depend only
# on the step and the pins' pieces, so far_end keeps them. On a line (line
# 1, each node's parent the node before it) each pivot is carried to the
# next node in.
proc lipole::dcalc::pivots {parents conductances wire extra k2 line} {
    set loaded $wire
    dict for {node slope} $extra {
        lset loaded $node [expr {[lindex $wire $node] + $slope}]
    }
    if {$line} {
        set below 0.0
        set drop 0.0
        set pivots [lmap c [lreverse $loaded] g [lreverse $conductances] {
            set pivot [expr {$c * $k2 + $g + $below - $drop}]
            set below $g
            set drop [expr {$g * $g / $pivot}]
            set pivot
        }]
        return [lreverse $pivots]
    }
    set diagonal [lmap c $loaded g $conductances {expr {$c * $k2 + $g}}]
    set i [llength $parents]
    foreach p [lreverse [lrange $parents 1 end]] g [lreverse [lrange $conductances 1 end]] {
        incr i -1
        set d [lindex $diagonal $i]
        lset diagonal $p [expr {[lindex $diagonal $p] + $g - $g * $g / $d}]
    }
    return $diagonal
}

# One trapezoidal step of the tree: the new voltages, with the root at
# source. Each node's equation (2 C / h + its conductances) v' - its
# neighbours' conductances times theirs = 2 C v / h + its current now is
# eliminated from the leaves to the root and solved back out, with the
# diagonal taken from the pivots. A pin adds its charge less its piece's
# offset to its node's C v (anchors: NODE -> value).
proc lipole::dcalc::tree_step {parents conductances wire pivots anchors voltages k2 source line} {
    if {$line} {
        # take currents and right sides from the far end in
        # The nodes between pins are taken in runs without the anchor term,
        # and each pin's node on its own. On a line every product and sum
        # takes its fresh value on the left, where Tcl can reuse it in
        # place. Swapping the operands of one operation changes no bit.
        set rights {}
        set below 0.0
        set carry 0.0
        set high [expr {[llength $voltages] - 1}]
        foreach node [lsort -integer -decreasing -unique [list 0 {*}[dict keys $anchors]]] {
            set low [expr {$node + 1}]
            lappend rights {*}[lmap v [lreverse [lrange $voltages $low $high]] \
                up [lreverse [lrange $voltages $node [expr {$high - 1}]]] \
                c [lreverse [lrange $wire $low $high]] g [lreverse [lrange $conductances $low $high]] \
                d [lreverse [lrange $pivots $low $high]] {
                set flow [expr {($up - $v) * $g}]
                set right [expr {$c * $v * $k2 + ($flow - $below) + $carry}]
                set carry [expr {$right * $g / $d}]
                set below $flow
                set right
            }]
            if {$node == 0} break
            set v [lindex $voltages $node]
            set g [lindex $conductances $node]
            set flow [expr {([lindex $voltages [expr {$node - 1}]] - $v) * $g}]
            set right [expr {([lindex $wire $node] * $v + [dict get $anchors $node]) * $k2 + ($flow - $below) + $carry}]
            set carry [expr {$right * $g / [lindex $pivots $node]}]
            set below $flow
            lappend rights $right
            set high [expr {$node - 1}]
        }

        # solve out from the source
        set x $source
        return [linsert [lmap right [lreverse $rights] g [lrange $conductances 1 end] d [lrange $pivots 1 end] {
            set x [expr {($g * $x + $right) / $d}]
        }] 0 $source]
    }

    # sum the currents into every node at the old time
    set count [llength $parents]
    set currents [lrepeat $count 0.0]
    set i 0
    foreach p [lrange $parents 1 end] g [lrange $conductances 1 end] v [lrange $voltages 1 end] {
        incr i
        set flow [expr {$g * ([lindex $voltages $p] - $v)}]
        lset currents $i [expr {[lindex $currents $i] + $flow}]
        lset currents $p [expr {[lindex $currents $p] - $flow}]
    }

    # eliminate the right sides from the leaves to the root
    set charges [lrepeat $count 0.0]
    dict for {node anchor} $anchors { lset charges $node $anchor }
    set right [lmap c $wire a $charges v $voltages current $currents {expr {$k2 * ($c * $v + $a) + $current}}]
    set i $count
    foreach p [lreverse [lrange $parents 1 end]] g [lreverse [lrange $conductances 1 end]] \
        d [lreverse [lrange $pivots 1 end]] {
        incr i -1
        lset right $p [expr {[lindex $right $p] + $g * [lindex $right $i] / $d}]
    }

    # solve out from the source
    set result [list $source]
    foreach p [lrange $parents 1 end] g [lrange $conductances 1 end] d [lrange $pivots 1 end] \
        r [lrange $right 1 end] {
        lappend result [expr {($r + $g * [lindex $result $p]) / $d}]
    }
    return $result
}

# Shares of an edge's swing at which figures are read, from the
# thresholds: the slew's first threshold, the middle and its second, and
# the receiver's input threshold where its capacitance changes.
proc lipole::dcalc::marks {thresholds edge} {
    set lower [expr {[dict get $thresholds slew_lower_threshold_pct_$edge] / 100.0}]
    set upper [expr {[dict get $thresholds slew_upper_threshold_pct_$edge] / 100.0}]
    set middle [expr {[dict get $thresholds output_threshold_pct_$edge] / 100.0}]
    set input [expr {[dict get $thresholds input_threshold_pct_$edge] / 100.0}]
    if {$edge eq "rise"} { return [list $lower $middle $upper $input] }
    return [list [expr {1.0 - $upper}] [expr {1.0 - $middle}] [expr {1.0 - $lower}] [expr {1.0 - $input}]]
}

# Delay from input_mid and slew of a pin from its times at the marks, in ps.
proc lipole::dcalc::figures {marks times input_mid derate} {
    lassign $marks first middle last
    set sorted [lsort -real -unique [lrange $marks 0 2]]
    set at {}
    foreach mark $sorted time $times { dict set at $mark $time }
    return [list [expr {[dict get $at $middle] - $input_mid}] \
        [expr {([dict get $at $last] - [dict get $at $first]) * $derate}]]
}

# Receiver capacitances {low high} in fF at a slew in ps, linear between
# the slews of a table {{slew_ps low high} ...} and held beyond its ends.
proc lipole::dcalc::receiver_at {table slew_ps} {
    if {![llength $table]} { error "the receiver has no capacitance table" }
    set table [lsort -real -index 0 $table]
    if {$slew_ps <= [lindex $table 0 0]} { return [lrange [lindex $table 0] 1 2] }
    if {$slew_ps >= [lindex $table end 0]} { return [lrange [lindex $table end] 1 2] }
    foreach row [lrange $table 1 end] previous [lrange $table 0 end-1] {
        lassign $previous s0 l0 h0
        lassign $row s1 l1 h1
        if {$slew_ps <= $s1} {
            set u [expr {($slew_ps - $s0) / double($s1 - $s0)}]
            return [list [expr {$l0 + $u * ($l1 - $l0)}] [expr {$h0 + $u * ($h1 - $h0)}]]
        }
    }
}

# Charge that a pi load {C1 R C2 ?extra level sign?} (F, ohm, F, F, V)
# takes while its near node follows a waveform {{t v} ...} (s, V) from its
# first point to time end, with its far node following through R exactly
# along each straight piece. The far node takes extra more capacitance
# past level in the direction of sign, with the time constant of the
# capacitance where the piece starts.
proc lipole::dcalc::pi_charge {pi wave end} {
    lassign $pi c1 resistance c2 extra level sign
    if {$extra eq {}} { lassign {0.0 0.0 1} extra level sign }
    lassign [lindex $wave 0] t v
    set start $v
    set far $v
    foreach point [lrange $wave 1 end] {
        lassign $point t1 v1
        if {$t1 > $end} {
            set v1 [expr {$v + ($v1 - $v) * ($end - $t) / ($t1 - $t)}]
            set t1 $end
        }
        set h [expr {$t1 - $t}]
        if {$h > 0.0} {
            if {$resistance <= 0.0 || $c2 <= 0.0} {
                set far $v1
            } else {
                set far_capacitance [expr {$sign * ($far - $level) > 0.0 ? $c2 + $extra : $c2}]
                set tau [expr {$resistance * $far_capacitance}]
                set slope [expr {($v1 - $v) / $h}]
                set far [expr {$v1 - $slope * $tau + ($far - $v + $slope * $tau) * exp(-$h / $tau)}]
            }
        }
        set t $t1
        set v $v1
        if {$t >= $end} break
    }
    set past [expr {max(0.0, $sign * ($far - $level)) - max(0.0, $sign * ($start - $level))}]
    return [list [expr {$c1 * ($v - $start) + $c2 * ($far - $start) + $sign * $extra * $past}] [expr {$v - $start}]]
}

# Time at which a waveform {{t v} ...} passes a level, linear between
# points; empty when it does not.
proc lipole::dcalc::passes {wave level} {
    lassign [lindex $wave 0] t0 v0
    foreach point [lrange $wave 1 end] {
        lassign $point t1 v1
        if {($v0 < $level && $v1 >= $level) || ($v0 > $level && $v1 <= $level)} {
            return [crossing $t0 $v0 $t1 $v1 $level]
        }
        set t0 $t1
        set v0 $v1
    }
    return {}
}

# Effective capacitance of a pi load {C1 R C2} (F, ohm, F) against a
# driver: drive is a command prefix that, given a lumped load in F, returns
# the driver's waveform {{t v} ...} into it. Each pass drives the present
# value and takes the charge that the pi load takes under that waveform up
# to the time the waveform passes level (V), over the voltage moved. Starts
# from start (F), or C1 + C2. Returns {value passes converged}; a load that
# moves by more than ceff_share after ceff_passes passes is a miss
# (converged 0) with the last value.
proc lipole::dcalc::ceff {pi drive level {start {}}} {
    variable ceff_share
    variable ceff_passes
    lassign $pi c1 resistance c2
    set value [expr {$start eq {} ? $c1 + $c2 : $start}]
    for {set pass 1} {$pass <= $ceff_passes} {incr pass} {
        set wave [{*}$drive $value]
        set end [passes $wave $level]
        if {$end eq {}} { error "the driver's waveform into [format %.4g $value] F does not pass [format %.4g $level] V" }
        lassign [pi_charge $pi $wave $end] charge moved
        set next [expr {$charge / $moved}]
        if {abs($next - $value) <= $ceff_share * abs($value)} {
            return [list $next $pass 1]
        }
        set value $next
    }
    return [list $value $ceff_passes 0]
}

# An item's share of its allowance: its error against ngspice over 5% of
# the ngspice value or 2 ps, whichever is larger.
proc lipole::dcalc::share {value reference} {
    variable bound_share
    variable bound_ps
    foreach number [list $value $reference] {
        if {![string is double -strict $number]} { error "cannot take a share of '$number'" }
    }
    return [expr {abs($value - $reference) / max($bound_share * abs($reference), $bound_ps)}]
}

# Largest of a list of {share label} items, the first on a tie; an empty
# list is an error, since a worst of nothing would read as a pass.
proc lipole::dcalc::worst {items} {
    if {![llength $items]} { error "no items to take the worst of" }
    set best {}
    foreach item $items {
        lassign $item value
        if {![string is double -strict $value]} { error "item '$item' has no share" }
        if {$best eq {} || $value > [lindex $best 0]} { set best $item }
    }
    return $best
}

# Median of a list of numbers.
proc lipole::dcalc::median {values} {
    if {![llength $values]} { error "no values to take the median of" }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set half [expr {$count / 2}]
    if {$count % 2} { return [lindex $sorted $half] }
    return [expr {0.5 * ([lindex $sorted [expr {$half - 1}]] + [lindex $sorted $half])}]
}

# Levels {from to} in V of an arc's input pin on an edge of its output
# (fall: the pull-down turns on).
proc lipole::dcalc::input_levels {record edge supply} {
    set pin [dict get $record pin]
    set on [expr {$edge eq "fall" ? "pulldown" : "pullup"}]
    set off [expr {$edge eq "fall" ? "pullup" : "pulldown"}]
    return [list [expr {[dict get $record $off vector $pin] * $supply}] \
        [expr {[dict get $record $on vector $pin] * $supply}]]
}

# Stage's input waveform for an input given as {slew_ps S} (a straight ramp
# of that Liberty slew) or as {wave {{t v} ...}} (s, V at the input pin),
# which the stage takes as given: a two-stage arc integrates its first stage
# from the same input. Returns {input_mid wave}.
proc lipole::dcalc::input_wave {context id edge input} {
    set state [dict get $context states $id]
    if {[dict size [dict get $state ramps]]} {
        error "arc $id: the delay calculation integrates every stage and takes no replayed gate waveform"
    }
    if {[dict exists $input slew_ps]} {
        return [lipole::libflow::stage_wave $context $id $edge [dict get $input slew_ps] 0.0]
    }
    if {![dict exists $input wave]} { error "an input is {slew_ps S} or {wave {{t v} ...}}, not '$input'" }
    set points [dict get $input wave]
    lipole::timing::check_wave $points
    set circuit [dict get $context circuits $id $edge]
    set supply [dict get $circuit supply]
    lassign [input_levels [dict get $state record] $edge $supply] from to
    set thresholds [dict get $context thresholds]
    set direction [expr {$to > $from ? "rise" : "fall"}]
    set middle [expr {min($from, $to) + abs($to - $from) * [dict get $thresholds input_threshold_pct_$direction] / 100.0}]
    set input_mid [passes $points $middle]
    if {$input_mid eq {}} { error "the input waveform does not pass its [format %.4g $middle] V threshold" }

    # follow the input as a share of its swing, from its last point at the
    # first rail to its first point at the second, since the integrator's
    # step follows the length of the wave
    set shares [lmap point $points {
        list [lindex $point 0] [expr {([lindex $point 1] - $from) / ($to - $from)}]
    }]
    set first 0
    set last [expr {[llength $shares] - 1}]
    foreach point $shares position [lsearch -all $shares *] {
        if {[lindex $point 1] <= 0.0} { set first $position }
    }
    foreach point [lreverse $shares] position [lreverse [lsearch -all $shares *]] {
        if {[lindex $point 1] >= 1.0} { set last $position }
    }
    if {$last <= $first} { set last [expr {[llength $shares] - 1}]; set first 0 }
    return [list $input_mid [lrange $shares $first $last]]
}

# Driving point: one side state's stage integrated into a pi load {C1 R
# C2 ?extra?} (F, ohm, F, F), the far node of the pi one more state, until
# the pin has passed its thresholds and, when given, the share tail of its
# swing. The far node takes extra more capacitance past the receivers'
# input threshold. Returns a dict of input_mid (s), the pin's wave {{t v}
# ...} (s, V) and its delay and slew (ps) by the thresholds.
proc lipole::dcalc::drive {context id edge input pi {tail {}}} {
    lassign $pi c1 resistance c2 extra
    if {$extra eq {}} { set extra 0.0 }
    set circuit [dict get $context circuits $id $edge]
    lassign [dict get $context settled $id $edge] vout states
    if {$resistance > 0.0 && $c2 > 0.0} {
        lassign [switch_level $context $id $edge] level sign
        set circuit [lipole::timing::with_pi $circuit $resistance $c2 $extra $level $sign]
        dict set states pi:far $vout
    } elseif {$extra != 0.0} {
        error "a lumped load takes no extra capacitance"
    } else {
        set c1 [expr {$c1 + $c2}]
    }
    lassign [input_wave $context $id $edge $input] input_mid wave

    # start the integration no later than the input's first move
    set offset [expr {min(0.0, [lindex $wave 0 0] - 1e-12)}]
    set wave [lmap point $wave {list [expr {[lindex $point 0] - $offset}] [lindex $point 1]}]
    lassign [lipole::timing::integrate $circuit $c1 [expr {$input_mid - $offset}] $wave \
        [lipole::libflow::output_shares $context] [list $vout $states] $tail points] delay transition
    set derate [dict get $context thresholds slew_derate_from_library]
    return [dict create input_mid $input_mid \
        wave [lmap point $points {list [expr {[lindex $point 0] + $offset}] [lindex $point 1]}] \
        delay [expr {$delay * 1e12}] slew [expr {$transition * 1e12 * $derate}]]
}

# Voltage at which receiver pins on an edge pass their input threshold,
# and the edge's direction (1 rising, -1 falling).
proc lipole::dcalc::switch_level {context id edge} {
    set supply [dict get $context circuits $id $edge supply]
    set share [lindex [marks [dict get $context thresholds] $edge] 3]
    if {$edge eq "rise"} { return [list [expr {$share * $supply}] 1] }
    return [list [expr {(1.0 - $share) * $supply}] -1]
}

# Driver's waveform into a lumped load (F), for the effective capacitance,
# until it has passed a share of its swing.
proc lipole::dcalc::lumped {context id edge input share capacitance} {
    return [dict get [drive $context $id $edge $input [list $capacitance 0.0 0.0] [list $share]] wave]
}

# One net and edge: the driver and the whole tree integrated together,
# and beside it the driver into the net's pi model. The receivers'
# capacitances follow each sink's own edge, from tables INSTANCE ->
# {{slew_ps low_fF high_fF} ...} of the arriving edge, and are taken again
# at the sinks' times until none moves by more than cap_share, first at the
# step rule's first scale and then with the rule settled. The pi model
# takes every pin at its low capacitance, and its far node the sum of the
# pins' increases past their input threshold, since the charge of the pins
# up to that point sets the driving-point delay. Returns a dict of times
# in ps, capacitances in fF and resistances in kohm: dp {delay slew} and
# sinks INSTANCE -> {delay slew} of the coupled run, pi {C1 R C2 extra},
# pi_dp {delay slew}, moments, elmore, caps INSTANCE -> {low high},
# passes, scale, move, seconds (every coupled run of the item), input_mid,
# run (the settled coupled run, with the pin's wave), marks and switch.
proc lipole::dcalc::evaluate {context id edge input network ladder tables} {
    variable cap_share
    variable cap_passes
    set thresholds [dict get $context thresholds]
    set derate [dict get $thresholds slew_derate_from_library]
    set all [marks $thresholds $edge]
    set marks [lrange $all 0 2]
    set switch [lindex $all 3]

    # start every sink at the input's slew
    if {[dict exists $input slew_ps]} {
        set guess [dict get $input slew_ps]
    } else {
        set guess 20.0
    }
    set caps [dict map {instance table} $tables {receiver_at $table $guess}]
    set seconds 0.0
    set settled 0
    set first {}
    for {set pass 1} {1} {incr pass} {
        set start [clock microseconds]
        set run [list lipole::dcalc::coupled $context $id $edge $input $ladder $caps $marks $switch]
        if {$settled} {
            lassign [settle $run $first] result scale move
        } else {
            set result [{*}$run 1.0]
        }
        set seconds [expr {$seconds + ([clock microseconds] - $start) * 1e-6}]
        set next [dict map {instance table} $tables {
            pin_caps $table [dict get $result sinks $instance] $marks $switch $derate
        }]
        set cap_move [largest_cap_move $caps $next]
        if {$cap_move <= $cap_share} {
            if {$settled} break
            set settled 1
            set first $result
            continue
        }
        set first {}
        if {$pass >= $cap_passes} {
            error "the receivers' capacitances still moved by [format %.3g [expr {100.0 * $cap_move}]]% after $cap_passes passes"
        }
        set caps $next
    }

    # the pi model at the pins' capacitances
    set pin_caps [dict map {instance pair} $caps {lindex $pair 0}]
    set extra 0.0
    dict for {instance pair} $caps { set extra [expr {$extra + [lindex $pair 1] - [lindex $pair 0]}] }
    set moments [lipole::reduce::moments $network $pin_caps]
    lassign [lipole::reduce::pi $moments] c1 kohm c2
    set pi [list [expr {$c1 * 1e-15}] [expr {$kohm * 1e3}] [expr {$c2 * 1e-15}] [expr {$extra * 1e-15}]]
    set point [drive $context $id $edge $input $pi]

    set input_mid [dict get $result input_mid]
    set sinks [dict map {instance list} [dict get $result sinks] {figures $marks $list $input_mid $derate}]
    return [dict create dp [figures $marks [dict get $result pin] $input_mid $derate] sinks $sinks \
        pi [list $c1 $kohm $c2 $extra] pi_dp [list [dict get $point delay] [dict get $point slew]] \
        moments $moments elmore [lipole::reduce::elmore $network $pin_caps] caps $caps passes $pass \
        scale $scale move $move seconds $seconds input_mid $input_mid run $result marks $marks switch $switch]
}

# Capacitances {low high} of a receiver pin whose edge passed the marks
# (ascending shares of its swing) at times (ps): each taken from the table
# at the slew of a straight ramp that would cross the same part of the
# swing in the same time, below and above the switch. A far-end edge is no
# ramp, and its tail from the middle up lasts longer than that of a ramp of
# the same 10% to 90% slew. NAND2x2_ASAP7_75t_L A at ss, falling at 20 ps
# at the end of 5 um of M2, took 2.16 fF past its 50% point in the ladder,
# where the ramp of the same 50% to 90% time gives 1.93 fF and the ramp of
# the same 10% to 90% slew 1.79 fF.
proc lipole::dcalc::pin_caps {table times marks switch derate} {
    lassign $marks first middle last
    lassign $times t_first t_middle t_last
    set span [expr {$last - $first}]
    set low_slew [expr {($t_middle - $t_first) * $span / ($middle - $first) * $derate}]
    set high_slew [expr {($t_last - $t_middle) * $span / ($last - $middle) * $derate}]
    return [list [lindex [receiver_at $table $low_slew] 0] [lindex [receiver_at $table $high_slew] 1]]
}

# Largest relative change of any receiver's capacitance between two passes.
proc lipole::dcalc::largest_cap_move {before after} {
    set move 0.0
    dict for {instance pair} $after {
        foreach value $pair previous [dict get $before $instance] {
            set move [expr {max($move, abs($value - $previous) / max(abs($previous), 1e-12))}]
        }
    }
    return $move
}

# Effective capacitances of a pi load {C1 R C2 extra} (fF, kohm, fF, fF),
# extra taken on by the far node past the receivers' input threshold, against one
# side state's stage: up to the output's middle threshold and up to the
# slew's second threshold. Returns {first second}, each {value_fF passes
# converged}.
proc lipole::dcalc::effective {context id edge input pi} {
    set thresholds [dict get $context thresholds]
    set supply [dict get $context circuits $id $edge supply]
    lassign [expr {$edge eq "fall" ? [list $supply 0.0] : [list 0.0 $supply]}] from to
    lassign [marks $thresholds $edge] first middle last
    lassign [switch_level $context $id $edge] level sign
    set extra [expr {[llength $pi] > 3 ? [lindex $pi 3] : 0.0}]
    set load [list [expr {[lindex $pi 0] * 1e-15}] [expr {[lindex $pi 1] * 1e3}] [expr {[lindex $pi 2] * 1e-15}] \
        [expr {$extra * 1e-15}] $level $sign]
    set result {}
    set start {}
    foreach share [list $middle [lindex [lsort -real [list $first $last]] end]] {
        set drive [list lipole::dcalc::lumped $context $id $edge $input $share]
        lassign [ceff $load $drive [expr {$from + $share * ($to - $from)}] $start] value passes converged
        lappend result [list [expr {$value * 1e15}] $passes $converged]
        set start $value
    }
    return $result
}
