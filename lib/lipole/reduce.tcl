# Reduction of RC trees

namespace eval lipole::reduce {}

# Parent links of the tree, walked out from the driver node
# The result maps every node to {PARENT kohm} and lists a parent before its
# children. The driver node comes first, with an empty parent and 0 kohm.
proc lipole::reduce::orient {network} {
    set root [dict get $network driver node]
    set caps [expr {[dict exists $network caps] ? [dict get $network caps] : {}}]

    # Check the resistors
    set links {}
    set index 0
    foreach resistor [dict get $network resistors] {
        if {[llength $resistor] != 3} {
            error "resistor '$resistor' is not two nodes and a resistance"
        }
        lassign $resistor from to kohm
        if {![string is double -strict $kohm]} {
            error "resistance '$kohm' between $from and $to is not a number"
        }
        if {$kohm <= 0.0} {
            error "resistance $kohm between $from and $to is not positive"
        }
        if {$from eq $to} { error "the resistors form a loop at node $from" }
        dict lappend links $from [list $index $to $kohm]
        dict lappend links $to [list $index $from $kohm]
        incr index
    }

    # Walk out from the driver node
    # The resistor a node was reached through is skipped on the way out, so any
    # other resistor that leads back to a reached node closes a loop.
    set tree [dict create $root [list {} 0.0]]
    set arrivals [dict create $root -1]
    set queue [list $root]
    for {set head 0} {$head < [llength $queue]} {incr head} {
        set node [lindex $queue $head]
        if {![dict exists $links $node]} { continue }
        foreach link [dict get $links $node] {
            lassign $link edge next kohm
            if {$edge == [dict get $arrivals $node]} { continue }
            if {[dict exists $tree $next]} {
                error "the resistors form a loop through node $next"
            }
            dict set tree $next [list $node $kohm]
            dict set arrivals $next $edge
            lappend queue $next
        }
    }

    # Check that every node was reached
    dict for {instance receiver} [dict get $network receivers] {
        set node [dict get $receiver node]
        if {![dict exists $tree $node]} {
            error "receiver $instance node $node is not reached from the driver node $root"
        }
    }
    foreach node [concat [dict keys $links] [dict keys $caps]] {
        if {![dict exists $tree $node]} {
            error "node $node is not connected to the driver node $root"
        }
    }
    return $tree
}

# Grounded capacitance at every node of the tree, pin caps included
proc lipole::reduce::loads {network tree pin_caps} {
    set caps [expr {[dict exists $network caps] ? [dict get $network caps] : {}}]
    set receivers [dict get $network receivers]

    # Start from the wire caps
    set loads {}
    foreach node [dict keys $tree] {
        set fF [expr {[dict exists $caps $node] ? [dict get $caps $node] : 0.0}]
        if {![string is double -strict $fF]} {
            error "capacitance '$fF' at node $node is not a number"
        }
        dict set loads $node $fF
    }

    # Add the receiver pins
    dict for {instance fF} $pin_caps {
        if {![dict exists $receivers $instance]} {
            error "pin cap given for $instance, which is not a receiver"
        }
        if {![string is double -strict $fF]} {
            error "pin cap '$fF' of $instance is not a number"
        }
        set node [dict get $receivers $instance node]
        dict set loads $node [expr {[dict get $loads $node] + $fF}]
    }
    return $loads
}

# Sum of the weights at and below every node
proc lipole::reduce::downstream {tree weights} {
    set sums $weights
    foreach node [lreverse [dict keys $tree]] {
        set parent [lindex [dict get $tree $node] 0]
        if {$parent eq {}} { continue }
        dict set sums $parent [expr {[dict get $sums $parent] + [dict get $sums $node]}]
    }
    return $sums
}

# Minus the sum of R times the downstream sum over each node's path
proc lipole::reduce::trace {tree sums} {
    set drops {}
    dict for {node link} $tree {
        lassign $link parent kohm
        if {$parent eq {}} {
            dict set drops $node 0.0
            continue
        }
        dict set drops $node [expr {[dict get $drops $parent] - $kohm * [dict get $sums $node]}]
    }
    return $drops
}

# Loads and voltage moments m1 and m2 at every node
proc lipole::reduce::node_moments {network pin_caps} {
    set tree [orient $network]
    set loads [loads $network $tree $pin_caps]

    # Trace the first moment
    set m1 [trace $tree [downstream $tree $loads]]

    # Trace the second moment from the first
    set weighted [dict map {node fF} $loads {expr {$fF * [dict get $m1 $node]}}]
    set m2 [trace $tree [downstream $tree $weighted]]

    return [dict create loads $loads m1 $m1 m2 $m2]
}

# First three moments {y1 y2 y3} of the driving-point admittance
proc lipole::reduce::moments {network {pin_caps {}}} {
    set moments [node_moments $network $pin_caps]
    set m1 [dict get $moments m1]
    set m2 [dict get $moments m2]

    # Sum over the nodes
    lassign {0.0 0.0 0.0} y1 y2 y3
    dict for {node fF} [dict get $moments loads] {
        set y1 [expr {$y1 + $fF}]
        set y2 [expr {$y2 + $fF * [dict get $m1 $node]}]
        set y3 [expr {$y3 + $fF * [dict get $m2 $node]}]
    }
    return [list $y1 $y2 $y3]
}

# O'Brien and Savarino pi model {C1 R C2} of the moments
proc lipole::reduce::pi {moments} {
    if {[llength $moments] != 3} { error "'$moments' is not three moments y1 y2 y3" }
    lassign $moments y1 y2 y3
    foreach {name value} [list y1 $y1 y2 $y2 y3 $y3] {
        if {![string is double -strict $value]} { error "$name '$value' is not a number" }
    }
    if {$y2 >= 0.0} { error "y2 must be negative, not $y2" }
    if {$y3 <= 0.0} { error "y3 must be positive, not $y3" }

    # Fit the far capacitance first
    set c2 [expr {$y2 * $y2 / $y3}]
    set c1 [expr {$y1 - $c2}]
    set r [expr {-$y3 * $y3 / ($y2 * $y2 * $y2)}]
    return [list $c1 $r $c2]
}

# Elmore delay in ps to every receiver's node
proc lipole::reduce::elmore {network {pin_caps {}}} {
    set m1 [dict get [node_moments $network $pin_caps] m1]
    set delays {}
    dict for {instance receiver} [dict get $network receivers] {
        dict set delays $instance [expr {-[dict get $m1 [dict get $receiver node]]}]
    }
    return $delays
}

# Receiver {INSTANCE delay} that wins the comparison; the first wins a tie
proc lipole::reduce::pick {elmores operator} {
    if {![dict size $elmores]} { error "no Elmore delays to pick from" }
    set best {}
    dict for {instance delay} $elmores {
        if {$best eq {} || [expr [list $delay $operator [lindex $best 1]]]} {
            set best [list $instance $delay]
        }
    }
    return $best
}

proc lipole::reduce::nearest {elmores} {
    return [pick $elmores <]
}

proc lipole::reduce::farthest {elmores} {
    return [pick $elmores >]
}

# Total wire resistance and capacitance {R C}, pin caps left out
proc lipole::reduce::totals {network} {
    set kohm 0.0
    foreach resistor [dict get $network resistors] {
        set kohm [expr {$kohm + [lindex $resistor 2]}]
    }
    set fF 0.0
    if {[dict exists $network caps]} {
        foreach value [dict values [dict get $network caps]] {
            set fF [expr {$fF + $value}]
        }
    }
    return [list $kohm $fF]
}
