# Deck stage

namespace eval lipole::deck {}

proc lipole::deck::template {name} {
    return [lipole::read_file [file join $lipole::root decks $name.sp]]
}

# Where decks are built: the kit's models and prepared netlists, or the
# header and netlist that signoff hands a bench.
proc lipole::deck::kit_target {corner} {
    set header ".include [lipole::kit::models_file $corner]\n.temp [lipole::corner $corner temp]"
    return [dict create corner $corner header $header netlist {} \
        runs [lipole::build_dir runs p[pid]]]
}

proc lipole::deck::signoff_target {corner header netlist runs} {
    foreach path [list $header $netlist] {
        if {![file readable $path]} { error "signoff file $path is missing" }
    }
    return [dict create corner $corner header ".include $header" netlist $netlist runs $runs]
}

proc lipole::deck::netlist {target cell} {
    if {[dict get $target netlist] ne {}} { return [dict get $target netlist] }
    set path [lipole::build_dir netlists $cell.sp]
    if {![file readable $path]} { set path [dict get [lipole::kit::prepare $cell] netlist] }
    return $path
}

# Node of each port: supplies, inputs tied to a rail by the vector, the
# forced output, and other outputs left open. A supply pin may be moved to
# another node (rails maps VSS or VDD to it) so that its current can be read.
proc lipole::deck::port_nodes {topology vector {forced {}} {prefix {}} {rails {}}} {
    set nodes {}
    foreach port [dict get $topology ports] {
        set name [string toupper $port]
        if {[dict exists $rails $name]} {
            lappend nodes [dict get $rails $name]
            continue
        }
        switch -exact -- $name {
            VSS { lappend nodes 0 }
            VDD { lappend nodes vdd }
            default {
                if {$port in [dict get $topology inputs]} {
                    if {![dict exists $vector $port]} {
                        error "input vector gives no level for pin $port"
                    }
                    lappend nodes [expr {[dict get $vector $port] ? "vdd" : "0"}]
                } elseif {$port eq $forced} {
                    lappend nodes out
                } else {
                    lappend nodes $prefix[string tolower $port]
                }
            }
        }
    }
    return $nodes
}

# File name of a deck or arc; a negated pin keeps a mark of its own, because
# A->Y/!B and A->Y/B would otherwise share a name.
proc lipole::deck::safe {text} {
    return [regsub -all {[^A-Za-z0-9_.]+} [string map {! not_} $text] _]
}

proc lipole::deck::common_map {target cell} {
    set corner [dict get $target corner]
    return [list @CELL@ $cell @CORNER@ $corner @HEADER@ [dict get $target header] \
        @NETLIST@ [netlist $target $cell] @SUPPLY@ [lipole::corner $corner supply]]
}

# One instance for each input vector; the probes are the outputs, or the
# given internal nodes of the cell.
proc lipole::deck::logic {target topology vectors {internal {}}} {
    set cell [dict get $topology cell]
    set instances {}
    set probes {}
    set index 0
    foreach vector $vectors {
        set nodes [port_nodes $topology $vector {} v${index}_]
        lappend instances "x$index [join $nodes] $cell"
        if {[llength $internal]} {
            foreach node $internal { lappend probes v(x$index.[string tolower $node]) }
        } else {
            foreach output [dict get $topology outputs] {
                lappend probes v(v${index}_[string tolower $output])
            }
        }
        incr index
    }
    set map [concat [common_map $target $cell] \
        [list @INSTANCES@ [join $instances \n] @PROBES@ [join $probes]]]
    set text [string map $map [template logic]]
    set kind [expr {[llength $internal] ? "nets" : "logic"}]
    return [dict create name [safe $kind-$cell-[dict get $target corner]] \
        text $text outputs {logic.txt 1}]
}

# Output swept at each supply of a family, with the arc's vector for the
# network. An output that is an internal net (a first stage's) is forced
# through an extra port.
proc lipole::deck::sweep {target topology arc network family supplies} {
    set cell [dict get $topology cell]
    set vector [dict get $arc $network]
    set output [dict get $arc output]
    set ports [port_nodes $topology $vector $output]
    set netlist [netlist $target $cell]
    set subckt $cell
    if {$output ni [dict get $topology ports]} {
        lassign [lipole::kit::expose $topology $output [lipole::logic::net_node $topology $output]] netlist subckt
        lappend ports out
    }
    set map [concat [list @NETLIST@ $netlist @SUBCKT@ $subckt] [common_map $target $cell] [list @FAMILY@ $family \
        @ARC@ [dict get $arc id] @NETWORK@ $network @OUTPUT@ out \
        @PORTS@ [join $ports] @SUPPLIES@ [join $supplies]]]
    set text [string map $map [template supply]]
    set rows [expr {[llength $supplies] * $lipole::sweep_points}]
    set name [safe $family-$cell-[dict get $target corner]-[dict get $arc id]-$network]
    return [dict create name $name text $text outputs [list sweep.txt $rows]]
}

# Gate levels of the gate family: 0 V up in 50 mV steps, and the supply.
proc lipole::deck::gate_levels {corner} {
    set supply [lipole::corner $corner supply]
    set step [expr {round(1000 * $lipole::gate_step)}]
    set levels {}
    for {set millivolts 0} {$millivolts < round(1000 * $supply)} {incr millivolts $step} {
        lappend levels [format %.2f [expr {$millivolts / 1000.0}]]
    }
    lappend levels [format %.2f $supply]
    return $levels
}

# Gate family of one arc at the nominal supply: a source steps the stage's
# gate (the input, another output or an internal net) and the output is swept.
proc lipole::deck::gate {target topology arc stage {held pulldown}} {
    set cell [dict get $topology cell]
    set corner [dict get $target corner]
    set gate [dict get $stage gate]
    set vector [dict get $arc $held]
    set subckt $cell
    set netlist [netlist $target $cell]
    set ports [port_nodes $topology $vector [dict get $arc output]]
    if {$gate in [dict get $topology inputs] || $gate in [dict get $topology outputs]} {
        set ports [lreplace $ports [lsearch -exact [dict get $topology ports] $gate] \
            [lsearch -exact [dict get $topology ports] $gate] gate]
    } else {
        lassign [lipole::kit::expose $topology $gate [lipole::logic::net_node $topology $gate]] \
            netlist subckt
        lappend ports gate
    }
    set levels [gate_levels $corner]
    set map [concat [list @NETLIST@ $netlist @SUBCKT@ $subckt @ARC@ [dict get $arc id] \
        @GATE@ $gate @HELD@ $held @PORTS@ [join $ports] @GATES@ [join $levels]] \
        [common_map $target $cell]]
    set text [string map $map [template gate]]
    set rows [expr {[llength $levels] * $lipole::sweep_points}]
    set name [safe gate-$cell-$corner-[dict get $arc id]-$held]
    return [dict create name $name text $text outputs [list gate.txt $rows]]
}

# Transient of the slowest table edge on one arc: the input ramps at the
# kit's slowest slew into the lightest load, and the stage's gate is probed.
# The output falls on the edge that turns the pull-down on.
proc lipole::deck::start {target topology arc stage edge} {
    set cell [dict get $topology cell]
    set corner [dict get $target corner]
    set supply [lipole::corner $corner supply]
    set pin [dict get $arc pin]
    set gate [dict get $stage gate]
    set on [expr {$edge eq "fall" ? "pulldown" : "pullup"}]
    set off [expr {$edge eq "fall" ? "pullup" : "pulldown"}]
    set from [expr {[dict get $arc $off $pin] ? $supply : 0}]
    set to [expr {[dict get $arc $on $pin] ? $supply : 0}]

    # place the input on its own node
    set ports [port_nodes $topology [dict get $arc $on] [dict get $arc output]]
    set position [lsearch -exact [dict get $topology ports] $pin]
    set ports [lreplace $ports $position $position in]

    # probe the stage's gate: the input, another output or an internal net
    if {$gate eq $pin} {
        set probe v(in)
    } elseif {$gate in [dict get $topology outputs]} {
        set probe v([string tolower $gate])
    } else {
        set probe v(xdut.[string tolower [lipole::logic::net_node $topology $gate]])
    }

    lassign $lipole::slew_shares lower upper
    set ramp [expr {$lipole::start_slew / ($upper - $lower)}]
    set begin 20e-12
    set stop [expr {$begin + 2.5 * $ramp}]
    set step 1e-12
    set map [concat [common_map $target $cell] [list @ARC@ [dict get $arc id] @EDGE@ $edge \
        @GATE@ $gate @PORTS@ [join $ports] @FROM@ $from @TO@ $to @BEGIN@ $begin \
        @END@ [expr {$begin + $ramp}] @LOAD@ $lipole::start_load @STEP@ $step \
        @STOP@ $stop @PROBE@ $probe]]
    set text [string map $map [template start]]
    set rows [expr {round($stop / $step) + 1}]
    set name [safe start-$cell-$corner-[dict get $arc id]-$edge]
    return [dict create name $name text $text outputs [list start.txt $rows]]
}

# Family of one device element of a network: the element's drain net is
# forced from 0 to the supply, its source net held at the rail, its gates at
# the supply, and the other rail pin tied to the output. Its own current is
# read at the meter on its source terminals.
proc lipole::deck::device {target topology element network vector family supplies} {
    set cell [dict get $topology cell]
    set corner [dict get $target corner]
    lassign [lipole::stack::device_netlist $topology $element] netlist subckt added
    set from [dict get $element from]
    set to [dict get $element to]
    set gates [dict get $element gates]
    set pulldown [expr {$network eq "pulldown"}]
    set gate_node [expr {$pulldown ? "vdd" : "0"}]
    set output [dict get $element output]
    set output_node [expr {$from eq $output ? "out" : "yout"}]

    # connect the cell's ports
    set ports {}
    foreach port [dict get $topology ports] {
        switch -exact -- [string toupper $port] {
            VSS { lappend ports [expr {$pulldown ? "0" : $output_node}] }
            VDD { lappend ports [expr {$pulldown ? $output_node : "vdd"}] }
            default {
                if {$port in $gates} {
                    lappend ports $gate_node
                } elseif {$port in [dict get $topology inputs]} {
                    if {![dict exists $vector $port]} { error "input vector gives no level for pin $port" }
                    lappend ports [expr {[dict get $vector $port] ? "vdd" : "0"}]
                } elseif {$port eq $output} {
                    lappend ports $output_node
                } else {
                    lappend ports open_[string tolower $port]
                }
            }
        }
    }
    foreach port $added {
        switch -glob -- $port {
            m_* { lappend ports [expr {[string range $port 2 end] eq $from ? "mf" : "mt"}] }
            o_* { lappend ports [expr {[string range $port 2 end] eq $from ? "of" : "ot"}] }
            g_* { lappend ports $gate_node }
        }
    }

    # force the drain, hold the source at the rail and meter it
    set lower [lindex [lsort -real [lipole::corner $corner fit]] 0]
    if {$family eq "supply"} {
        set magnitude "v(frac)*v(vdd)"
    } else {
        set magnitude "v(held)*$lower + (1 - v(held))*v(vdd)"
    }
    set drain [expr {$pulldown ? $magnitude : "v(vdd) - ($magnitude)"}]
    set drain_node [expr {$from eq $output ? "out" : "mf"}]
    set forces [list "bdrain $drain_node 0 V = $drain"]
    if {$from ne $output} { lappend forces "bothers of 0 V = $drain" }
    lappend forces [expr {$pulldown ? "vmeter mt 0 0" : "vmeter vdd mt 0"}]
    if {"o_$to" in $added} { lappend forces [expr {$pulldown ? "vothers ot 0 0" : "vothers vdd ot 0"}] }

    # sweep the family
    if {$family eq "supply"} {
        set sweep [list "foreach supply [join $supplies]" "  alter vsup dc = \$supply" \
            "  dc vfrac 0 1 0.01" "  wrdata sweep.txt v(vdd) v($drain_node) i(vmeter)" end]
        set rows [expr {[llength $supplies] * $lipole::sweep_points}]
        set file sweep.txt
    } else {
        set start $lipole::threshold_start
        set step $lipole::threshold_step
        set hold $lipole::threshold_hold
        set sweep [list "dc vsup $start [format %.4g [expr {$hold - $step}]] $step" \
            "wrdata threshold.txt v(vdd) v($drain_node) i(vmeter)" "alter vheld dc = 0" \
            "dc vsup $hold $lower $step" "wrdata threshold.txt v(vdd) v($drain_node) i(vmeter)"]
        set rows [expr {round(($lower - $start) / $step) + 1}]
        set file threshold.txt
    }
    set forced "$from and $to"
    set map [concat [list @NETLIST@ $netlist @SUBCKT@ $subckt \
        @FAMILY@ $family @ELEMENT@ [lipole::stack::name $element] @NETWORK@ $network \
        @FORCED@ $forced @FORCES@ [join $forces \n] @PORTS@ [join $ports] \
        @SWEEP@ [join $sweep \n]] [common_map $target $cell]]
    set text [string map $map [template device]]
    set name [safe device-$family-$cell-$corner-$network-[lipole::stack::name $element]]
    return [dict create name $name text $text outputs [list $file $rows]]
}

# Small-signal capacitance of an internal node of a network, at the network's
# vector with the output held at half the supply.
proc lipole::deck::capacitance {target topology arc network net} {
    set cell [dict get $topology cell]
    set corner [dict get $target corner]
    set output [dict get $arc output]
    set ports [port_nodes $topology [dict get $arc $network] $output]
    if {$output in [dict get $topology ports]} {
        lassign [lipole::kit::expose $topology $net [lipole::logic::net_node $topology $net]] netlist subckt
        lappend ports node
    } else {
        lassign [lipole::kit::expose_nets $topology [list $net $output]] netlist subckt
        lappend ports node out
    }
    set level [format %.4g [expr {0.5 * [lipole::corner $corner supply]}]]
    set map [concat [list @NETLIST@ $netlist @SUBCKT@ $subckt @ARC@ [dict get $arc id] \
        @NETWORK@ $network @NET@ $net @OUTPUT_LEVEL@ $level @PORTS@ [join $ports] \
        @FREQUENCY@ 1e9] [common_map $target $cell]]
    set text [string map $map [template capacitance]]
    set name [safe capacitance-$cell-$corner-[dict get $arc id]-$network-$net]
    return [dict create name $name text $text outputs {capacitance.txt 1}]
}
