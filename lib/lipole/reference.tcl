# Reference runs of whole nets and receiver capacitances

namespace eval lipole::reference {
    # load on every receiver's output
    variable receiver_load 0.72e-15

    # ladder transient: longest step, and the settling time after the ramp,
    # a base plus a multiple of the net's largest Elmore delay with a fixed
    # pin capacitance on every receiver
    variable ladder_step 0.25e-12
    variable settle_base 800e-12
    variable settle_elmores 8
    variable elmore_pin_fF 1.0

    # with a hint (the latest time from the input's threshold at which the
    # delay calculator puts a pin past its last threshold) the settling
    # time is a base plus a multiple of it instead
    variable hint_base 200e-12
    variable hint_share 1.5
    variable hint_rounds 3

    # receiver transient: one a slew, its longest step a share of the ramp,
    # and the time after the ramp
    variable receiver_share 0.01
    variable receiver_settle 100e-12
}

# Topology of a cell where the target builds it
proc lipole::reference::topology {target cell} {
    if {[dict get $target netlist] eq {}} { return [lipole::kit::prepare $cell] }
    return [lipole::bench::topology [dict get $target netlist] $cell]
}

# Give a name that no earlier call has given
# SPICE names are case-insensitive, so the name is made lower case before
# it is compared.
proc lipole::reference::unique {usedName text} {
    upvar 1 $usedName used
    set base [string tolower [regsub -all {[^A-Za-z0-9]+} $text _]]
    set name $base
    set count 1
    while {[dict exists $used $name]} { set name ${base}_[incr count] }
    dict set used $name 1
    return $name
}

# Node names of the network
# Every node of the net takes an n_ name of its own, so no two nodes merge
# and none meets the fixed nodes in, vdd and 0.
proc lipole::reference::node_names {network} {
    set nodes [list [dict get $network driver node]]
    dict for {instance receiver} [dict get $network receivers] { lappend nodes [dict get $receiver node] }
    lappend nodes {*}[dict keys [dict get $network caps]]
    foreach resistor [dict get $network resistors] { lappend nodes {*}[lrange $resistor 0 1] }
    set used {}
    set names {}
    foreach node $nodes {
        if {![dict exists $names $node]} { dict set names $node [unique used n_$node] }
    }
    return $names
}

# Levels of a receiver's other inputs from sides
proc lipole::reference::side_vector {sides topology pin where} {
    set cell [dict get $topology cell]
    if {![dict exists $sides $cell $pin]} {
        error "$where: sides gives no levels for pin $pin of $cell"
    }
    set levels [dict get $sides $cell $pin]
    if {[llength $levels] % 2} { error "$where: sides of $cell pin $pin, '$levels', is not a dict" }
    set vector [dict create]
    foreach input [dict get $topology inputs] {
        if {$input eq $pin} {
            dict set vector $input 0
        } elseif {[dict exists $levels $input] && [dict get $levels $input] in {0 1}} {
            dict set vector $input [dict get $levels $input]
        } else {
            error "$where: sides gives no level 0 or 1 for input $input of $cell beside pin $pin"
        }
    }
    return $vector
}

# Replace the node at a port's position
proc lipole::reference::place {topology ports port node} {
    set position [lsearch -exact [dict get $topology ports] $port]
    return [lreplace $ports $position $position $node]
}

# Check the thresholds of a Liberty header: every one a number, each
# percentage within 0 to 100 with the slew's lower one below its upper, and
# a positive derate.
proc lipole::reference::check_thresholds {thresholds where} {
    if {[catch {dict size $thresholds}]} { error "$where: the thresholds '$thresholds' are not a dict" }
    foreach name $lipole::liberty::thresholds {
        if {![dict exists $thresholds $name]} { error "$where: the thresholds give no $name" }
        set value [dict get $thresholds $name]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$where: the threshold $name is '$value', not a number"
        }
        if {$name eq "slew_derate_from_library"} {
            if {$value <= 0.0} { error "$where: the threshold $name is $value, not positive" }
        } elseif {$value <= 0.0 || $value >= 100.0} {
            error "$where: the threshold $name is $value, not a percentage between 0 and 100"
        }
    }
    foreach edge {rise fall} {
        set lower [dict get $thresholds slew_lower_threshold_pct_$edge]
        set upper [dict get $thresholds slew_upper_threshold_pct_$edge]
        if {$lower >= $upper} {
            error "$where: the threshold slew_lower_threshold_pct_$edge ($lower) is not below\
                slew_upper_threshold_pct_$edge ($upper)"
        }
    }
}

# Measures of a node's delay from the input and its slew
# A derate other than 1 measures the span between the slew thresholds and
# scales it. A derate of 1 measures the slew itself, so the decks of a kit
# with that derate keep their text and their runs in the cache.
proc lipole::reference::edge_measures {label node direction edge timing derate} {
    set low [dict get $timing low]
    set high [dict get $timing high]
    if {$edge eq "rise"} {
        set span "trig $node val=$low rise=1 targ $node val=$high rise=1"
    } else {
        set span "trig $node val=$high fall=1 targ $node val=$low fall=1"
    }
    set measures [list "meas tran delay_$label trig v(in) val=[dict get $timing input] $direction=1\
        targ $node val=[dict get $timing output] $edge=1"]
    if {$derate == 1.0} {
        lappend measures "meas tran slew_$label $span"
    } else {
        lappend measures "meas tran span_$label $span" "let slew_$label = $derate * span_$label"
    }
    return $measures
}

# Fixed loads of a network's receivers, one positive capacitance in F for
# every receiver and none for anything else
proc lipole::reference::check_loads {network loads} {
    set where "net [dict get $network name]"
    if {[catch {dict size $loads}]} { error "$where: the loads '$loads' are not a dict" }
    set receivers [dict get $network receivers]
    dict for {instance value} $loads {
        if {![dict exists $receivers $instance]} { error "$where: the loads name $instance, which is not a receiver" }
    }
    foreach instance [dict keys $receivers] {
        if {![dict exists $loads $instance]} { error "$where: the loads give no capacitance for receiver $instance" }
        set value [dict get $loads $instance]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value <= 0.0} {
            error "$where: the load '$value' of receiver $instance is not a positive number of F"
        }
    }
}

# The driver of a network alone into one capacitor of fF at its pin, as a
# network named NAME-lumped
proc lipole::reference::lumped_network {network fF} {
    set name [dict get $network name]
    if {![string is double -strict $fF] || [regexp -nocase {nan|inf} $fF] || $fF <= 0.0} {
        error "net $name: the lumped load '$fF' is not a positive number of fF"
    }
    set driver [dict get $network driver]
    return [dict create name $name-lumped driver $driver receivers {} \
        caps [dict create [dict get $driver node] $fF] resistors {}]
}

# Transistor-level transient of a whole net: the driver switches on a ramp
# at its arc's input, the wire is every resistor and capacitance of the
# network, and every receiver is its own cell with its side inputs tied.
# The levels and the ramp follow the thresholds of a Liberty header. With
# loads (instance -> F), every receiver is a fixed capacitor at its node
# instead. A network without receivers measures the driving point alone.
proc lipole::deck::ladder {target network sides arc edge slew thresholds {hint {}} {loads {}}} {
    set net [dict get $network name]
    set corner [dict get $target corner]
    set supply [lipole::corner $corner supply]
    set where "net $net"
    if {$edge ni {rise fall}} { error "$where: edge '$edge' is neither rise nor fall" }
    if {![string is double -strict $slew] || $slew <= 0.0} {
        error "$where: slew '$slew' is not a positive number of seconds"
    }
    lipole::reference::check_thresholds $thresholds $where
    set fixed [expr {[llength $loads] > 0}]
    if {$fixed} { lipole::reference::check_loads $network $loads }
    set names [lipole::reference::node_names $network]
    set driver [dict get $network driver]
    set receivers [dict get $network receivers]

    # collect the topology of every cell
    set cells [list [dict get $driver cell]]
    if {!$fixed} { lappend cells {*}[lmap {instance receiver} $receivers {dict get $receiver cell}] }
    set topologies {}
    foreach cell $cells {
        if {![dict exists $topologies $cell]} {
            dict set topologies $cell [lipole::reference::topology $target $cell]
        }
    }
    set includes {}
    foreach cell [dict keys $topologies] {
        set include ".include [netlist $target $cell]"
        if {$include ni $includes} { lappend includes $include }
    }

    # write the wire in ohms and farads
    set resistors {}
    set index 0
    foreach resistor [dict get $network resistors] {
        lassign $resistor first second kohm
        if {[llength $resistor] != 3 || ![string is double -strict $kohm] || $kohm <= 0.0} {
            error "$where: resistor '$resistor' is not two nodes and a positive resistance in kohm"
        }
        lappend resistors "rwire[incr index] [dict get $names $first] [dict get $names $second]\
            [format %.12g [expr {$kohm * 1e3}]]"
    }
    set capacitors {}
    set index 0
    set total 0.0
    dict for {node fF} [dict get $network caps] {
        if {![string is double -strict $fF] || $fF < 0.0} {
            error "$where: capacitance '$fF' at node $node is not a number of fF of at least 0"
        }
        lappend capacitors "cwire[incr index] [dict get $names $node] 0 [format %.12g [expr {$fF * 1e-15}]]"
        set total [expr {$total + $fF}]
    }

    # time the transient from the wire's Elmore delays
    set pin_caps [dict map {instance receiver} $receivers {set lipole::reference::elmore_pin_fF}]
    if {[catch {lipole::reduce::elmore $network $pin_caps} elmores]} {
        error "$where: $elmores"
    }
    set longest [tcl::mathfunc::max 0.0 {*}[dict values $elmores]]
    set settle [expr {$lipole::reference::settle_base + $lipole::reference::settle_elmores * $longest * 1e-12}]
    if {$hint ne {}} {
        if {![string is double -strict $hint] || $hint <= 0.0} { error "$where: the hint '$hint' is not a positive time" }
        set settle [expr {$lipole::reference::hint_base + $lipole::reference::hint_share * $hint}]
    }
    set direction [input_direction $arc $edge]
    set timing [edge_timing $supply $slew $settle $lipole::reference::ladder_step $thresholds $direction $edge]
    lassign [input_edge $arc $edge $supply [dict get $timing begin] [dict get $timing ramp]] input points
    set derate [dict get $thresholds slew_derate_from_library]

    # connect the driver
    set cell [dict get $driver cell]
    set topology [dict get $topologies $cell]
    set pin [dict get $arc pin]
    set output [dict get $driver pin]
    if {$pin ni [dict get $topology inputs]} { error "$where: $pin is not an input of the driver $cell" }
    if {$output ni [dict get $topology outputs]} { error "$where: $output is not an output of the driver $cell" }
    set on [expr {$edge eq "fall" ? "pulldown" : "pullup"}]
    if {[catch {port_nodes $topology [dict get $arc $on] $output drv_} ports]} {
        error "$where: driver $cell: $ports"
    }
    set ports [lipole::reference::place $topology $ports $pin in]
    set driver_node [dict get $names [dict get $driver node]]
    set driver_ports [lipole::reference::place $topology $ports $output $driver_node]

    # connect every receiver and load its outputs, or place its fixed load
    set used {}
    set lines {}
    set measures [lipole::reference::edge_measures dp v($driver_node) $input $edge $timing $derate]
    set values {$&delay_dp $&slew_dp}
    set index 0
    dict for {instance receiver} $receivers {
        incr index
        set name [lipole::reference::unique used $instance]
        set node [dict get $names [dict get $receiver node]]
        if {$fixed} {
            lappend lines "cfixed_$name $node 0 [format %.12g [dict get $loads $instance]]"
        } else {
            set cell [dict get $receiver cell]
            set pin [dict get $receiver pin]
            set topology [dict get $topologies $cell]
            if {$pin ni [dict get $topology inputs]} { error "$where: $pin is not an input of receiver $instance ($cell)" }
            set vector [lipole::reference::side_vector $sides $topology $pin "$where, receiver $instance"]
            set ports [port_nodes $topology $vector {} o_${name}_]
            lappend lines "x$name [join [lipole::reference::place $topology $ports $pin $node]] $cell"
            foreach port [dict get $topology outputs] {
                lappend lines "cload_${name}_[string tolower $port] o_${name}_[string tolower $port] 0\
                    $lipole::reference::receiver_load"
            }
        }
        lappend measures {*}[lipole::reference::edge_measures $index v($node) $input $edge $timing $derate]
        lappend values "\$&delay_$index" "\$&slew_$index"
    }

    # name the load in the title and head the receivers' lines
    if {![dict size $receivers]} {
        set sinks "a lumped load of [format %.6g $total] fF"
    } elseif {$fixed} {
        set sinks "fixed loads at [join [dict keys $receivers]]"
        set lines [linsert $lines 0 "* fixed loads in place of the receivers, in farads"]
    } else {
        set sinks [join [dict keys $receivers]]
        set lines [linsert $lines 0 "* receivers and their output loads"]
    }

    set map [concat [common_map $target [dict get $driver cell]] [list @NET@ $net @DRIVER@ [dict get $driver cell] \
        @PIN@ [dict get $arc pin] @OUTPUT@ $output @EDGE@ $edge @SINKS@ $sinks @SLEW@ $slew \
        @INCLUDES@ [join $includes \n] @RAMP@ $points @DRIVER_PORTS@ [join $driver_ports] \
        @RECEIVERS@ [join $lines \n] @RESISTORS@ [join $resistors \n] @CAPACITORS@ [join $capacitors \n] \
        @STEP@ [dict get $timing step] @STOP@ [dict get $timing stop] \
        @MEASURES@ [join $measures \n] @VALUES@ [join $values]]]
    set text [string map $map [template ladder]]
    set name ladder-$net-$corner-$edge-[format %g [expr {$slew * 1e12}]]ps
    if {$fixed} { append name -fixed }
    return [dict create name [safe $name] text $text outputs {ladder.txt 1}]
}

# Read the one row of a reference run, every value a positive number
proc lipole::reference::read_row {path name labels} {
    if {![file readable $path]} { error "deck $name: $path is missing" }
    set rows {}
    foreach line [split [lipole::read_file $path] \n] {
        if {[string trim $line] eq {} || [string index [string trimleft $line] 0] eq "#"} continue
        lappend rows [regexp -all -inline {\S+} $line]
    }
    set count [llength [concat {*}$rows]]
    if {[llength $rows] != 1 || $count != [llength $labels]} {
        error "deck $name: $path holds $count values in [llength $rows] rows, not the [llength $labels] of one row"
    }
    foreach value [lindex $rows 0] label $labels {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value <= 0.0} {
            error "deck $name: $path gives '$value' for the $label, not a positive number"
        }
    }
    return [lindex $rows 0]
}

# Wall time of a run from its log, as rusage printed it
proc lipole::reference::read_seconds {log name} {
    if {![file readable $log]} { error "deck $name: log $log is missing" }
    set text [lipole::read_file $log]
    if {![regexp {Total elapsed time \(seconds\) = (\S+)} $text -> seconds]} {
        error "deck $name: log $log gives no run time (no 'Total elapsed time' line)"
    }
    if {![string is double -strict $seconds] || $seconds <= 0.0} {
        error "deck $name: log $log gives '$seconds' as the run time, not a positive number of seconds"
    }
    return $seconds
}

# Read a finished ladder run: the driving point's and every receiver's delay
# and slew in s, receivers given as the instances in the network's order,
# and the run's own time from its log.
proc lipole::reference::read_ladder {path log name receivers} {
    set labels {"driving point's delay" "driving point's slew"}
    foreach instance $receivers { lappend labels "delay of $instance" "slew of $instance" }
    set row [read_row $path $name $labels]
    set sinks {}
    foreach instance $receivers {delay slew} [lrange $row 2 end] {
        dict set sinks $instance [dict create delay $delay slew $slew]
    }
    return [dict create dp [dict create delay [lindex $row 0] slew [lindex $row 1]] sinks $sinks \
        seconds [read_seconds $log $name]]
}

# Run ladder decks and read them
# Each item is a dict of network, sides, arc, edge, slew, thresholds and,
# if it has them, hint and loads. Returns one dict for each item, in order:
# the deck's name and what read_ladder gives. A run sized by a hint that
# fails is run again with the hint doubled, at most hint_rounds times,
# because a hint that came out too early would otherwise end the run
# before its measures.
proc lipole::reference::ladders {target items} {
    variable hint_rounds

    # check every item's thresholds and loads
    foreach item $items {
        set where "net [dict get $item network name]"
        if {![dict exists $item thresholds]} { error "$where: the ladder item gives no thresholds" }
        if {[dict exists $item loads]} { check_loads [dict get $item network] [dict get $item loads] }
    }

    set done [lipole::run::rounds [llength $items] [list apply {{items target index round} {
        set item [lindex $items $index]
        set hint [expr {[dict exists $item hint] ? [dict get $item hint] * 2 ** $round : {}}]
        set loads [expr {[dict exists $item loads] ? [dict get $item loads] : {}}]
        lipole::deck::ladder $target [dict get $item network] [dict get $item sides] [dict get $item arc] \
            [dict get $item edge] [dict get $item slew] [dict get $item thresholds] $hint $loads
    }} $items $target] $hint_rounds [dict get $target runs] "ladder runs" [list apply {{items failed} {
        expr {[llength [lmap index $failed {expr {[dict exists [lindex $items $index] hint] ? $index : [continue]}}]]
            == [llength $failed]}
    }} $items]]
    set results {}
    foreach index [lsearch -all $items *] {
        lassign [dict get $done $index] deck entry
        set name [dict get $deck name]
        set instances [dict keys [dict get [lindex $items $index] network receivers]]
        lappend results [dict merge [dict create name $name] [read_ladder [file join $entry ladder.txt] \
            [file join $entry run.log] $name $instances]]
    }
    return $results
}

# Input pins of a cell that sides names, in the cell's own order
proc lipole::reference::receiver_pins {topology sides} {
    set cell [dict get $topology cell]
    if {![dict exists $sides $cell]} { error "cell $cell: sides gives no pins" }
    set named [dict keys [dict get $sides $cell]]
    foreach pin $named {
        if {$pin ni [dict get $topology inputs]} { error "cell $cell: sides names $pin, which is not an input" }
    }
    return [lmap pin [dict get $topology inputs] {expr {$pin in $named ? $pin : [continue]}}]
}

# Charge into a receiver's input on a ramp at every slew and both edges of
# the pin: one instance each, with its own source and the other inputs at
# the pin's side levels. The source is ideal, so the pin passes its input
# threshold and its last slew threshold at fixed shares of the ramp, which
# the thresholds of a Liberty header give.
proc lipole::deck::receiver {target topology sides slews thresholds} {
    set cell [dict get $topology cell]
    set corner [dict get $target corner]
    set supply [format %.4g [lipole::corner $corner supply]]
    set load $lipole::reference::receiver_load
    set begin $lipole::electrical::ramp_begin
    lipole::reference::check_thresholds $thresholds "cell $cell"
    if {![llength $slews]} { error "cell $cell: no slews given" }
    foreach slew $slews {
        if {![string is double -strict $slew] || $slew <= 0.0} {
            error "cell $cell: slew '$slew' is not a positive number of seconds"
        }
    }

    # share of the swing at the input threshold and at the last slew
    # threshold, and the ramp of every slew, on each edge
    set shares {}
    set ramps {}
    foreach edge {rise fall} {
        set switch [expr {[dict get $thresholds input_threshold_pct_$edge] / 100.0}]
        if {$edge eq "rise"} {
            set last [expr {[dict get $thresholds slew_upper_threshold_pct_rise] / 100.0}]
        } else {
            set switch [expr {1.0 - $switch}]
            set last [expr {1.0 - [dict get $thresholds slew_lower_threshold_pct_fall] / 100.0}]
        }
        if {$last <= $switch} {
            error "cell $cell: the input threshold on the $edge edge is not ahead of the last slew threshold"
        }
        dict set shares $edge [list $switch $last]
        dict set ramps $edge [lmap slew $slews {ramp_length $thresholds $edge $slew}]
    }
    set every [concat {*}[dict values $ramps]]
    set step [format %.4g [expr {$lipole::reference::receiver_share * [tcl::mathfunc::min {*}$every]}]]
    set stop [format %.4g [expr {$begin + [tcl::mathfunc::max {*}$every] + $lipole::reference::receiver_settle}]]

    # place one instance for each pin, edge and slew
    set sources {}
    set instances {}
    set measures {}
    set values {}
    set index 0
    foreach pin [lipole::reference::receiver_pins $topology $sides] {
        set vector [lipole::reference::side_vector $sides $topology $pin "cell $cell"]
        foreach edge {rise fall} {
            # ngspice counts a source's current positive into its + node, so a
            # rising pin's charge comes out negative and takes a minus sign
            if {$edge eq "rise"} {
                lassign [list 0 $supply -1] from to sign
            } else {
                lassign [list $supply 0 1] from to sign
            }
            lassign [dict get $shares $edge] switch last
            set low [format %.6g [expr {$switch * $supply}]]
            set high [format %.6g [expr {($last - $switch) * $supply}]]
            foreach slew $slews ramp [dict get $ramps $edge] {
                incr index
                set node pin_$index
                set middle [format %.6g [expr {$begin + $switch * $ramp}]]
                set threshold [format %.6g [expr {$begin + $last * $ramp}]]
                lappend sources "v$node $node 0 pwl(0 $from $begin $from [format %.6g [expr {$begin + $ramp}]] $to)"
                set ports [port_nodes $topology $vector {} i${index}_]
                set ports [lipole::reference::place $topology $ports $pin $node]
                lappend instances "x$index [join $ports] $cell"
                foreach port [dict get $topology outputs] {
                    lappend instances "cload_$index i${index}_[string tolower $port] 0 $load"
                }
                lappend measures "meas tran q_low_$index integ i(v$node) from=$begin to=$middle" \
                    "meas tran q_high_$index integ i(v$node) from=$middle to=$threshold" \
                    "let c_low_$index = $sign * q_low_$index / $low" \
                    "let c_high_$index = $sign * q_high_$index / $high"
                lappend values "\$&c_low_$index" "\$&c_high_$index"
            }
        }
    }

    # name the input threshold in the title
    set rise [dict get $thresholds input_threshold_pct_rise]
    set fall [dict get $thresholds input_threshold_pct_fall]
    if {$rise == $fall} {
        set switch "[lipole::fmt $rise]% point"
    } else {
        set switch "input threshold ([lipole::fmt $rise]% rising, [lipole::fmt $fall]% falling)"
    }

    set map [concat [common_map $target $cell] [list @SWITCH@ $switch @SLEWS@ [join $slews] @LOAD@ $load \
        @SOURCES@ [join $sources \n] @INSTANCES@ [join $instances \n] @STEP@ $step @STOP@ $stop \
        @MEASURES@ [join $measures \n] @VALUES@ [join $values]]]
    set text [string map $map [template receiver]]
    set label [join [lmap slew $slews {format %gps [expr {$slew * 1e12}]}] _]
    return [dict create name [safe receiver-$cell-$corner-$label] text $text outputs {receiver.txt 1}]
}

# Read a finished receiver run: pin -> edge -> {slew low high} for each slew,
# the capacitances in F up to the input threshold and from there to the
# last slew threshold.
proc lipole::reference::read_receiver {path name topology pins slews} {
    foreach pin $pins {
        if {$pin ni [dict get $topology inputs]} {
            error "deck $name: $pin is not an input of [dict get $topology cell]"
        }
    }
    set labels {}
    foreach pin $pins {
        foreach edge {rise fall} {
            foreach slew $slews {
                lappend labels "capacitance of $pin up to its input threshold on the $edge edge at $slew s" \
                    "capacitance of $pin past its input threshold on the $edge edge at $slew s"
            }
        }
    }
    set row [read_row $path $name $labels]
    set result {}
    set index 0
    foreach pin $pins {
        foreach edge {rise fall} {
            set points {}
            foreach slew $slews {
                lappend points [list $slew [lindex $row $index] [lindex $row [expr {$index + 1}]]]
                incr index 2
            }
            dict set result $pin $edge $points
        }
    }
    return $result
}

# Receiver capacitances of several cells, each at the thresholds of its own
# Liberty header (thresholds: cell -> the header's thresholds), one deck a
# cell and slew, since one transient of every slew takes the fastest ramp's
# step to the slowest ramp's end: cell -> pin -> edge -> {slew low high}
# for each slew.
proc lipole::reference::receivers {target cells sides slews thresholds} {
    set decks {}
    set slots {}
    set topologies {}
    foreach cell $cells {
        if {[catch {dict exists $thresholds $cell} found] || !$found} {
            error "cell $cell: the thresholds give none for this cell"
        }
        set topology [topology $target $cell]
        dict set topologies $cell $topology
        foreach slew $slews {
            lappend decks [lipole::deck::receiver $target $topology $sides [list $slew] [dict get $thresholds $cell]]
            lappend slots [list $cell $slew]
        }
    }
    set result {}
    foreach slot $slots deck $decks entry [lipole::run::batch $decks [dict get $target runs]] {
        lassign $slot cell slew
        set topology [dict get $topologies $cell]
        set read [read_receiver [file join $entry receiver.txt] [dict get $deck name] \
            $topology [receiver_pins $topology $sides] [list $slew]]
        dict for {pin edges} $read {
            dict for {edge points} $edges {
                set before [expr {[dict exists $result $cell $pin $edge] ? [dict get $result $cell $pin $edge] : {}}]
                dict set result $cell $pin $edge [concat $before $points]
            }
        }
    }
    return $result
}
