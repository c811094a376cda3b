# Logic function and arcs from DC runs

namespace eval lipole::logic {
    variable rail_share 0.1
}

# Every assignment of the inputs, the first input as the most significant bit.
proc lipole::logic::vectors {inputs} {
    set count [llength $inputs]
    set vectors {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set vector {}
        for {set bit 0} {$bit < $count} {incr bit} {
            dict set vector [lindex $inputs $bit] [expr {($code >> ($count - 1 - $bit)) & 1}]
        }
        lappend vectors $vector
    }
    return $vectors
}

proc lipole::logic::level {value supply} {
    variable rail_share
    if {$value >= (1.0 - $rail_share) * $supply} { return 1 }
    if {$value <= $rail_share * $supply} { return 0 }
    error "output at [lipole::fmt $value 4] V is within neither 10% of a rail of $supply V"
}

# Run every input vector and read each output's level.
proc lipole::logic::truth {target topology} {
    set vectors [vectors [dict get $topology inputs]]
    set deck [lipole::deck::logic $target $topology $vectors]
    set entry [lindex [lipole::run::batch [list $deck] [dict get $target runs]] 0]
    set row [lindex [lipole::run::read_table [file join $entry logic.txt]] 0]
    set outputs [dict get $topology outputs]
    set supply [lipole::corner [dict get $target corner] supply]
    set expected [expr {1 + [llength $vectors] * [llength $outputs]}]
    if {[llength $row] != $expected} {
        error "logic run of [dict get $topology cell] gave [llength $row] values, not $expected"
    }
    set table {}
    set column 1
    foreach vector $vectors {
        set levels {}
        foreach output $outputs {
            set value [lindex $row $column]
            if {[catch {level $value $supply} bit]} {
                error "[dict get $topology cell] at vector $vector, output $output: $bit"
            }
            dict set levels $output $bit
            incr column
        }
        lappend table [list $vector $levels]
    }
    return $table
}

proc lipole::logic::when {side} {
    set terms {}
    dict for {pin bit} $side {
        lappend terms [expr {$bit ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# Arcs: for each output, input and side state of the other inputs where a
# change of that input changes the output.
proc lipole::logic::arcs {topology table} {
    set inputs [dict get $topology inputs]
    set lookup {}
    foreach entry $table {
        lassign $entry vector levels
        dict set lookup [lmap input $inputs {dict get $vector $input}] $levels
    }
    set arcs {}
    foreach output [dict get $topology outputs] {
        foreach pin $inputs {
            set others [lsearch -all -inline -exact -not $inputs $pin]
            foreach side [vectors $others] {
                set low [dict create]
                set high [dict create]
                foreach input $inputs {
                    if {$input eq $pin} {
                        dict set low $input 0
                        dict set high $input 1
                    } else {
                        dict set low $input [dict get $side $input]
                        dict set high $input [dict get $side $input]
                    }
                }
                set out_low [dict get $lookup [dict values $low] $output]
                set out_high [dict get $lookup [dict values $high] $output]
                if {$out_low == $out_high} continue
                set condition [when $side]
                set id "$pin->$output[expr {$condition eq {} ? {} : "/$condition"}]"
                if {$out_high} {
                    set sense positive_unate
                    set pullup $high
                    set pulldown $low
                } else {
                    set sense negative_unate
                    set pullup $low
                    set pulldown $high
                }
                lappend arcs [dict create id $id pin $pin output $output when $condition \
                    sense $sense pullup $pullup pulldown $pulldown]
            }
        }
    }
    return $arcs
}

# Node of a net inside the cell: the first device terminal on it.
proc lipole::logic::net_node {topology net} {
    lassign [split [lindex [dict get $topology terminals $net] 0] .] device terminal
    return [dict get $topology devices $device $terminal]
}

# Level of every internal net at every input vector: 0, 1, or x for a node
# that sits away from both rails (between two devices that are off).
proc lipole::logic::nets {target topology} {
    set vectors [vectors [dict get $topology inputs]]
    set internal [dict get $topology internal]
    if {![llength $internal]} { return [lrepeat [llength $vectors] {}] }
    set nodes [lmap net $internal {net_node $topology $net}]
    set deck [lipole::deck::logic $target $topology $vectors $nodes]
    set entry [lindex [lipole::run::batch [list $deck] [dict get $target runs]] 0]
    set row [lindex [lipole::run::read_table [file join $entry logic.txt]] 0]
    set expected [expr {1 + [llength $vectors] * [llength $internal]}]
    if {[llength $row] != $expected} {
        error "net run of [dict get $topology cell] gave [llength $row] values, not $expected"
    }
    set supply [lipole::corner [dict get $target corner] supply]
    set result {}
    set column 1
    foreach vector $vectors {
        set levels {}
        foreach net $internal {
            if {[catch {level [lindex $row $column] $supply} bit]} { set bit x }
            dict set levels $net $bit
            incr column
        }
        lappend result $levels
    }
    return $result
}

# Devices that conduct from an output to a rail at one input vector, found by
# switch levels: a device is on when its gate is at the level that opens it,
# and it conducts when it lies on a path of on devices from the output to the
# rail that passes no net twice and no other supply.
proc lipole::logic::conducting {topology levels output rail} {
    set on {}
    dict for {device pins} [dict get $topology devices] {
        set gate [net_of $topology $device g]
        if {![dict exists $levels $gate]} continue
        set level [dict get $levels $gate]
        set pmos [string match -nocase pmos* [dict get $pins model]]
        if {$level eq (1 - $pmos)} {
            dict set on $device [list [net_of $topology $device d] [net_of $topology $device s]]
        }
    }
    set used {}
    walk $on $output $rail [list $output] {} used
    return [lsort -unique $used]
}

# Follow every simple path of on devices from a net, adding the devices of
# each path that reaches the rail to used.
proc lipole::logic::walk {on net rail visited path usedName} {
    upvar 1 $usedName used
    dict for {device ends} $on {
        if {$device in $path} continue
        lassign $ends drain source
        if {$drain eq $net} {
            set next $source
        } elseif {$source eq $net} {
            set next $drain
        } else {
            continue
        }
        if {$next in $visited} continue
        if {$next eq $rail} {
            lappend used {*}$path $device
            continue
        }
        if {$next in {VDD VSS}} continue
        walk $on $next $rail [concat $visited [list $next]] [concat $path [list $device]] used
    }
}

proc lipole::logic::net_of {topology device terminal} {
    dict for {net terminals} [dict get $topology terminals] {
        if {"$device.$terminal" in $terminals} { return $net }
    }
    error "device $device has no $terminal terminal"
}

# Position of each input vector in a truth table, keyed by the inputs' levels.
proc lipole::logic::index {topology table} {
    set inputs [dict get $topology inputs]
    set index {}
    set position 0
    foreach entry $table {
        dict set index [lmap input $inputs {dict get [lindex $entry 0] $input}] $position
        incr position
    }
    return $index
}

# Stage of an arc: the gate net of the devices that switch between its two
# vectors in the conducting networks. single: the input itself; two-stage:
# one internal net; gated: the input together with other nets.
proc lipole::logic::stage {topology arc table nets} {
    set index [index $topology $table]
    set switching {}
    foreach {network rail} {pulldown VSS pullup VDD} other {pullup pulldown} {
        set here [dict get $arc $network]
        set there [dict get $arc $other]
        set levels_here [levels $topology $table $nets $index $here]
        set levels_there [levels $topology $table $nets $index $there]
        foreach device [conducting $topology $levels_here [dict get $arc output] $rail] {
            set gate [net_of $topology $device g]
            if {[dict get $levels_here $gate] ne [dict get $levels_there $gate]} {
                if {$gate ni $switching} { lappend switching $gate }
            }
        }
    }
    set pin [dict get $arc pin]
    if {$switching eq [list $pin]} {
        return [dict create kind single gate $pin]
    }
    if {[llength $switching] == 1 && $pin ni $switching} {
        return [dict create kind two-stage gate [lindex $switching 0]]
    }
    if {$pin in $switching} {
        return [dict create kind gated gate $pin with [lsearch -all -inline -not $switching $pin]]
    }
    error "[dict get $topology cell] [dict get $arc id]: no single gate net switches the output ($switching)"
}

proc lipole::logic::levels {topology table nets index vector} {
    set position [dict get $index [lmap input [dict get $topology inputs] {dict get $vector $input}]]
    return [dict merge $vector [lindex $table $position 1] [lindex $nets $position] {VDD 1 VSS 0}]
}

# Series structure of an arc's two networks: 1 where the devices that conduct
# from the output to the rail under the network's vector pass through a net
# other than the output and the rail (a stack), 0 where each such device
# joins the output to the rail directly.
proc lipole::logic::structure {topology arc table nets} {
    set index [index $topology $table]
    set output [dict get $arc output]
    set result {}
    foreach {network rail} {pulldown VSS pullup VDD} {
        set levels [levels $topology $table $nets $index [dict get $arc $network]]
        set series 0
        foreach device [conducting $topology $levels $output $rail] {
            foreach terminal {d s} {
                if {[net_of $topology $device $terminal] ni [list $output $rail]} { set series 1 }
            }
        }
        dict set result $network $series
    }
    return $result
}
