# Stacks as compositions of device dipoles

namespace eval lipole::stack {
    variable newton_steps 60
    variable voltage_tolerance 1e-9
    variable table_points 161
    variable table_lowest 1e-6
    variable table_highest 1.5
    variable tables
    variable dipoles
    variable hints
    variable device_netlists
    array set tables {}
    array set dipoles {}
    array set hints {}
    array set device_netlists {}
}

# Structure

# Elements of a network at one vector: the devices that conduct from the
# output to the rail, grouped by the pair of nets they join, so that parallel
# devices that are both on form one element.
proc lipole::stack::elements {topology levels output rail} {
    set groups {}
    foreach device [lipole::logic::conducting $topology $levels $output $rail] {
        set drain [lipole::logic::net_of $topology $device d]
        set source [lipole::logic::net_of $topology $device s]
        dict lappend groups [lsort [list $drain $source]] $device
    }
    set result {}
    dict for {pair devices} $groups {
        set gates [lsort -unique [lmap device $devices {lipole::logic::net_of $topology $device g}]]
        lappend result [dict create kind element nets $pair gates $gates \
            devices [lsort -dictionary $devices]]
    }
    return $result
}

# Series and parallel structure of a network's elements, oriented from the
# output to the rail. Each part is a dict of kind (element, series or
# parallel), from and to nets, and parts for series and parallel.
proc lipole::stack::tree {elements output rail} {
    if {![llength $elements]} { error "no device conducts from $output to $rail" }
    set edges [lmap element $elements {list $element {*}[dict get $element nets]}]
    while {[llength $edges] > 1} {
        set merged [merge_parallel $edges]
        if {$merged eq {}} { set merged [merge_series $edges $output $rail] }
        if {$merged eq {}} {
            error "the devices from $output to $rail form no series and parallel structure"
        }
        set edges $merged
    }
    lassign [lindex $edges 0] part first second
    if {[lsort [list $first $second]] ne [lsort [list $output $rail]]} {
        error "the devices join $first and $second, not $output and $rail"
    }
    return [orient $part $output]
}

# Join the first two edges on one pair of nets; empty when none share a pair.
proc lipole::stack::merge_parallel {edges} {
    set count [llength $edges]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $edges $i] part_i a_i b_i
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $edges $j] part_j a_j b_j
            if {[lsort [list $a_i $b_i]] eq [lsort [list $a_j $b_j]]} {
                set part [dict create kind parallel nets [list $a_i $b_i] parts [list $part_i $part_j]]
                set rest [lreplace [lreplace $edges $j $j] $i $i]
                return [linsert $rest 0 [list $part $a_i $b_i]]
            }
        }
    }
    return {}
}

# Join two edges through an internal net that only they touch; empty when
# no such net exists.
proc lipole::stack::merge_series {edges output rail} {
    set touching {}
    set index 0
    foreach edge $edges {
        foreach net [lrange $edge 1 2] { dict lappend touching $net $index }
        incr index
    }
    dict for {net indices} $touching {
        if {$net eq $output || $net eq $rail || [llength $indices] != 2} continue
        lassign [lsort -integer $indices] i j
        lassign [lindex $edges $i] part_i a_i b_i
        lassign [lindex $edges $j] part_j a_j b_j
        set end_i [expr {$a_i eq $net ? $b_i : $a_i}]
        set end_j [expr {$a_j eq $net ? $b_j : $a_j}]
        set part [dict create kind series nets [list $end_i $end_j] parts [list $part_i $part_j]]
        set rest [lreplace [lreplace $edges $j $j] $i $i]
        return [linsert $rest 0 [list $part $end_i $end_j]]
    }
    return {}
}

# Give every part its from and to nets, starting at one end, and splice
# nested series into one chain.
proc lipole::stack::orient {part from} {
    lassign [dict get $part nets] first second
    if {$from ni [list $first $second]} { error "part [dict get $part nets] does not touch $from" }
    set to [expr {$from eq $first ? $second : $first}]
    dict set part from $from
    dict set part to $to
    dict unset part nets
    switch -- [dict get $part kind] {
        element {
            dict set part name "[join [dict get $part gates] +]:$from-$to"
        }
        parallel {
            dict set part parts [lmap child [dict get $part parts] {orient $child $from}]
        }
        series {
            set chain {}
            set here $from
            set left [dict get $part parts]
            while {[llength $left]} {
                set found -1
                set position 0
                foreach child $left {
                    if {$here in [dict get $child nets]} { set found $position; break }
                    incr position
                }
                if {$found < 0} { error "the series parts do not chain from $here" }
                set child [orient [lindex $left $found] $here]
                set left [lreplace $left $found $found]
                set here [dict get $child to]
                if {[dict get $child kind] eq "series"} {
                    lappend chain {*}[dict get $child parts]
                } else {
                    lappend chain $child
                }
            }
            dict set part parts $chain
        }
    }
    return $part
}

# Elements of an oriented tree, from the output side first.
proc lipole::stack::leaves {part} {
    if {[dict get $part kind] eq "element"} { return [list $part] }
    set result {}
    foreach child [dict get $part parts] { lappend result {*}[leaves $child] }
    return $result
}

# Name of an element: its gate nets and the nets it joins, from the output side.
proc lipole::stack::name {element} {
    return [dict get $element name]
}

# Internal nodes of an oriented tree: every net its elements join other
# than the tree's own two ends.
proc lipole::stack::joints {part} {
    set ends [list [dict get $part from] [dict get $part to]]
    set nets {}
    foreach element [leaves $part] {
        foreach net [list [dict get $element from] [dict get $element to]] {
            if {$net ni $ends && $net ni $nets} { lappend nets $net }
        }
    }
    return $nets
}

# Vdsat_sim tables

# Vdsat_sim against the overdrive, on a logarithmic grid of drives, held as
# the ratio Vdsat_sim/u, which stays near 1 down to the smallest drives.
proc lipole::stack::table {p} {
    variable tables
    variable table_points
    variable table_lowest
    variable table_highest
    if {[info exists tables($p)]} { return $tables($p) }
    set logs {}
    set ratios {}
    set step [expr {log($table_highest / $table_lowest) / ($table_points - 1)}]
    for {set index 0} {$index < $table_points} {incr index} {
        set u [expr {$table_lowest * exp($step * $index)}]
        set vdsat [lipole::dipole::vdsat_bisection $p $u]
        lappend logs [expr {log($u)}]
        lappend ratios [expr {$vdsat eq {} ? {} : $vdsat / $u}]
    }
    set tables($p) [list $logs $ratios]
    return $tables($p)
}

# Vdsat_sim of a drive from the table, linear in log u between grid points;
# empty where the table has no value (the drive lies outside the domain).
proc lipole::stack::table_vdsat {table u} {
    lassign $table logs ratios
    set x [expr {log($u)}]
    set last [expr {[llength $logs] - 1}]
    set first_log [lindex $logs 0]
    set step [expr {([lindex $logs end] - $first_log) / $last}]
    set position [expr {($x - $first_log) / $step}]
    if {$position <= 0.0} {
        set ratio [lindex $ratios 0]
        return [expr {$ratio eq {} ? {} : $ratio * $u}]
    }
    if {$position >= $last} {
        if {$position > $last + 1e-9} { error "drive $u V lies beyond the Vdsat_sim table" }
        set ratio [lindex $ratios end]
        return [expr {$ratio eq {} ? {} : $ratio * $u}]
    }
    set index [expr {int($position)}]
    set r0 [lindex $ratios $index]
    set r1 [lindex $ratios [expr {$index + 1}]]
    if {$r0 eq {} || $r1 eq {}} { return {} }
    set part [expr {$position - $index}]
    return [expr {($r0 + $part * ($r1 - $r0)) * $u}]
}

# Composition

# Current of a device element at its gate drive and drain-source voltage,
# both in the network's own magnitudes; a negative vd reverses the device.
# Each dipole keeps its parameter values, its table and its last saturation
# point, because the drive of the element at the rail stays the same through
# a whole solve.
proc lipole::stack::element_current {p vg vd} {
    variable dipoles
    if {$vd < 0.0} {
        set vg [expr {$vg - $vd}]
        set vd [expr {-$vd}]
        set sign -1.0
    } else {
        set sign 1.0
    }

    # take the saturation point of the drive
    if {[info exists dipoles($p)]} {
        lassign $dipoles($p) values table drive point
        if {$vg != $drive} {
            set point [lipole::dipole::point $values $vg $table]
            set dipoles($p) [list $values $table $vg $point]
        }
    } else {
        set values [lipole::dipole::values $p]
        set table [table $p]
        set point [lipole::dipole::point $values $vg $table]
        set dipoles($p) [list $values $table $vg $point]
    }

    # A current is a number or empty, and is tested as a number, because
    # comparing a fresh double as a string first formats it.
    set value [lipole::dipole::current_at $p $point $vd]
    return [expr {[string is double -strict $value] ? $sign * $value : {}}]
}

# Current of an oriented part from its from net at potential high to its to
# net at potential low, with devices (element name to dipole) and levels
# (gate net to drive from the rail). Empty means a point outside a dipole's
# domain or a solve that reached its step count.
proc lipole::stack::current {part devices levels high low} {
    switch -- [dict get $part kind] {
        element {
            set name [dict get $part name]
            if {![dict exists $devices $name]} { error "no dipole for element $name" }
            set gates [dict get $part gates]
            if {[llength $gates] == 1 && [dict exists $levels $gates]} {
                set level [dict get $levels $gates]
            } else {
                set level [gate_level $part $levels]
            }
            return [element_current [dict get $devices $name] [expr {$level - $low}] [expr {$high - $low}]]
        }
        parallel {
            set sum 0.0
            foreach child [dict get $part parts] {
                set value [current $child $devices $levels $high $low]
                if {$value eq {}} { return {} }
                set sum [expr {$sum + $value}]
            }
            return $sum
        }
        series {
            return [series_current [dict get $part parts] $devices $levels $high $low]
        }
    }
    error "unknown part kind [dict get $part kind]"
}

proc lipole::stack::gate_level {element levels} {
    set values {}
    foreach gate [dict get $element gates] {
        if {![dict exists $levels $gate]} { error "no gate level for net $gate" }
        lappend values [dict get $levels $gate]
    }
    if {[llength [lsort -unique -real $values]] != 1} {
        error "the gates of element [name $element] differ ([join $values {, }])"
    }
    return [lindex $values 0]
}

# Current of a chain of parts: the node between the first part and the rest
# is solved by Newton steps inside a bracket, which always holds the root
# because the first part's current falls and the rest's rises as the node
# rises. A solve that reaches its step count gives an empty result.
proc lipole::stack::series_current {parts devices levels high low} {
    if {[llength $parts] == 1} {
        return [current [lindex $parts 0] $devices $levels $high $low]
    }
    if {$high < $low} {
        set reversed [lreverse [lmap part $parts {reverse $part}]]
        set value [series_current $reversed $devices $levels $low $high]
        return [expr {$value eq {} ? {} : -$value}]
    }
    if {$high == $low} { return 0.0 }
    set first [lindex $parts 0]
    set rest [lrange $parts 1 end]
    lassign [solve_node $first $rest $devices $levels $high $low] node value
    return $value
}

# Node between the first part and the rest of a chain, and the current there.
# Each step is a Newton step on the secant of the last two points (a
# difference step on the first), kept inside the bracket, which is halved
# where the step would leave it. The solve starts from the last solution at
# the same depth of nesting, which a sweep or an outer solve moves little.
proc lipole::stack::solve_node {first rest devices levels high low} {
    variable newton_steps
    variable voltage_tolerance
    variable hints
    set depth [llength $rest]
    set lower $low
    set upper $high
    set x [expr {0.5 * ($low + $high)}]
    if {[info exists hints($depth)] && $hints($depth) > $low && $hints($depth) < $high} {
        set x $hints($depth)
    }
    set balance [node_balance $first $rest $devices $levels $high $low $x]
    if {$balance eq {}} { return {{} {}} }
    lassign $balance f current
    set previous {}
    for {set step 0} {$step < $newton_steps} {incr step} {
        if {$f == 0.0} { break }
        if {$f > 0.0} { set lower $x } else { set upper $x }
        if {$upper - $lower < $voltage_tolerance} { break }

        # take a secant step, or halve the bracket where it leaves it
        set next {}
        if {$previous ne {}} {
            lassign $previous x_before f_before
            if {$x != $x_before} { set slope [expr {($f - $f_before) / ($x - $x_before)}] }
        } else {
            set h [expr {max(1e-7, 1e-6 * abs($x))}]
            set shifted [node_balance $first $rest $devices $levels $high $low [expr {$x + $h}]]
            if {$shifted ne {}} { set slope [expr {([lindex $shifted 0] - $f) / $h}] }
        }
        if {[info exists slope] && $slope < 0.0} { set next [expr {$x - $f / $slope}] }
        unset -nocomplain slope
        if {$next eq {} || $next <= $lower || $next >= $upper} {
            set next [expr {0.5 * ($lower + $upper)}]
        }
        set previous [list $x $f]
        set moved [expr {abs($next - $x)}]
        set x $next
        set balance [node_balance $first $rest $devices $levels $high $low $x]
        if {$balance eq {}} { return {{} {}} }
        lassign $balance f current
        if {$moved < $voltage_tolerance} { break }
    }
    if {$step >= $newton_steps} { return {{} {}} }
    set hints($depth) $x
    return [list $x $current]
}

# Current into the node from the first part less the current out of it into
# the rest, and the first part's current.
proc lipole::stack::node_balance {first rest devices levels high low x} {
    set in [current $first $devices $levels $high $x]
    if {![string is double -strict $in]} { return {} }
    if {[llength $rest] == 1} {
        set out [current [lindex $rest 0] $devices $levels $x $low]
    } else {
        set out [series_current $rest $devices $levels $x $low]
    }
    if {![string is double -strict $out]} { return {} }
    return [list [expr {$in - $out}] $in]
}

proc lipole::stack::reverse {part} {
    set from [dict get $part from]
    dict set part from [dict get $part to]
    dict set part to $from
    if {[dict get $part kind] eq "series"} {
        dict set part parts [lreverse [lmap child [dict get $part parts] {reverse $child}]]
    } elseif {[dict get $part kind] eq "parallel"} {
        dict set part parts [lmap child [dict get $part parts] {reverse $child}]
    }
    return $part
}

# Device families

# Copy of a prepared cell for the families of one element. Each internal net
# that the element joins loses its PM_ wiring: the element's own terminals on
# it become one port (m_NET) and every other terminal and wiring node another
# (o_NET), so that two sources force the net and only the first carries the
# element's current. Where the element ends on a rail, its own rail terminals
# become the port m_RAIL. An internal gate net gets a port at its first
# terminal. Returns the path, the subcircuit name and the added ports.
proc lipole::stack::device_netlist {topology element} {
    variable device_netlists

    # take the copy made earlier in this process from the same netlist,
    # because the element's decks of every corner and arc ask for it again
    set text [lipole::read_file [dict get $topology netlist]]
    set memo [list [lipole::build_dir netlists] $element]
    if {[info exists device_netlists($memo)] && [lindex $device_netlists($memo) 0] eq $text} {
        return [lindex $device_netlists($memo) 1]
    }

    set cell [dict get $topology cell]
    set devices [dict get $topology devices]
    set measured [dict get $element devices]
    set ports [dict get $topology ports]
    set supplies [lmap port $ports {expr {[string toupper $port] in {VDD VSS} ? $port : [continue]}}]
    set merged {}
    foreach net [list [dict get $element from] [dict get $element to]] {
        if {$net in $ports} continue
        if {![dict exists $topology terminals $net]} {
            error "cell $cell: net $net of element [name $element] is not in the netlist"
        }
        lappend merged $net
    }
    set rail [dict get $element to]
    set split_rail [expr {$rail in $supplies ? $rail : {}}]

    # map each merged net's device terminals to m_ or o_ ports
    set rename {}
    foreach net $merged {
        foreach terminal [dict get $topology terminals $net] {
            lassign [split $terminal .] device pin
            if {$pin ni {d s}} continue
            set node [dict get $devices $device $pin]
            dict set rename $device $pin [expr {$device in $measured ? "m_$net" : "o_$net"}]
        }
    }
    if {$split_rail ne {}} {
        foreach device $measured {
            foreach pin {d s} {
                if {[dict get $devices $device $pin] eq $split_rail} {
                    dict set rename $device $pin m_$split_rail
                }
            }
        }
    }

    # expose internal gate nets
    set exposed {}
    foreach gate [dict get $element gates] {
        if {$gate in $ports} continue
        dict set exposed $gate [lipole::logic::net_node $topology $gate]
    }

    set added {}
    foreach net $merged { lappend added m_$net o_$net }
    if {$split_rail ne {}} { lappend added m_$split_rail }
    foreach gate [dict keys $exposed] { lappend added g_$gate }

    # rewrite the cell, dropping the merged nets' wiring
    set name ${cell}_device_[lipole::deck::safe [name $element]]
    set lines [list "* Generated by lipole stack: $cell, element [name $element] with\
        [expr {[llength $merged] ? "net [join $merged { and }] merged" : "no net merged"}]"]
    set wiring {}
    set inside 0
    foreach line [lrange [split $text \n] 1 end] {
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {[string tolower $first] eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set line ".subckt $name [join $ports] [join [lmap port $added {expr {[string match g_* $port] ? [dict get $exposed [string range $port 2 end]] : $port}}]]"
        } elseif {$inside && [regexp {^[Xx]} $first] && [regexp "^PM_${cell}%(\\S+)$" [lindex $words end] -> net]
                  && $net in $merged} {
            foreach node [lrange $words 2 end-1] { dict set wiring $node o_$net }
            continue
        } elseif {$inside && [regexp {^[Nn]} $first] && [dict exists $rename $first]} {
            foreach pin {d s} position {1 3} {
                if {[dict exists $rename $first $pin]} {
                    set words [lreplace $words $position $position [dict get $rename $first $pin]]
                }
            }
            set line [join $words]
        }
        lappend lines $line
    }

    # move coupling capacitors off the dropped wiring nodes
    set result {}
    foreach line $lines {
        if {[regexp {^[Cc]} $line] && [dict size $wiring]} {
            set words [regexp -all -inline {\S+} $line]
            foreach position {1 2} {
                set node [lindex $words $position]
                if {[dict exists $wiring $node]} { lset words $position [dict get $wiring $node] }
            }
            set line [join $words]
        }
        lappend result $line
    }
    set path [lipole::build_dir netlists $name.sp]
    lipole::write_file $path [join $result \n]\n
    set device_netlists($memo) [list $text [list $path $name $added]]
    return [list $path $name $added]
}
