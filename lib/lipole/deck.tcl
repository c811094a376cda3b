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
        runs [lipole::build_dir runs]]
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
# forced output, and other outputs left open.
proc lipole::deck::port_nodes {topology vector {forced {}} {prefix {}}} {
    set nodes {}
    foreach port [dict get $topology ports] {
        switch -exact -- [string toupper $port] {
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

proc lipole::deck::safe {text} {
    return [regsub -all {[^A-Za-z0-9_.]+} $text _]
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

# Output swept at each supply of a family, with the arc's vector for the network.
proc lipole::deck::sweep {target topology arc network family supplies} {
    set cell [dict get $topology cell]
    set vector [dict get $arc $network]
    set output [dict get $arc output]
    set ports [port_nodes $topology $vector $output]
    set map [concat [common_map $target $cell] [list @FAMILY@ $family \
        @ARC@ [dict get $arc id] @NETWORK@ $network @OUTPUT@ out \
        @PORTS@ [join $ports] @SUPPLIES@ [join $supplies]]]
    set text [string map $map [template supply]]
    set rows [expr {[llength $supplies] * $lipole::sweep_points}]
    set name [safe $family-$cell-[dict get $target corner]-[dict get $arc id]-$network]
    return [dict create name $name text $text outputs [list sweep.txt $rows]]
}

# Supply swept with the output held at the far rail, so the network is saturated.
proc lipole::deck::threshold {target topology arc network} {
    set cell [dict get $topology cell]
    set corner [dict get $target corner]
    set vector [dict get $arc $network]
    set ports [port_nodes $topology $vector [dict get $arc output]]
    set start $lipole::threshold_start
    set step $lipole::threshold_step
    set stop [lindex [lsort -real [lipole::corner $corner fit]] 0]
    set held [expr {$network eq "pulldown" ? "v(vdd)" : "0"}]
    set map [concat [common_map $target $cell] [list @ARC@ [dict get $arc id] \
        @NETWORK@ $network @OUTPUT@ out @HELD@ $held @PORTS@ [join $ports] \
        @START@ $start @STOP@ $stop @STEP@ $step]]
    set text [string map $map [template threshold]]
    set rows [expr {round(($stop - $start) / $step) + 1}]
    set name [safe threshold-$cell-$corner-[dict get $arc id]-$network]
    return [dict create name $name text $text outputs [list threshold.txt $rows]]
}

# Gate levels of the gate family: 0.30 V up in 50 mV steps, and the supply.
proc lipole::deck::gate_levels {corner} {
    set supply [lipole::corner $corner supply]
    set levels {}
    for {set millivolts 300} {$millivolts < round(1000 * $supply)} {incr millivolts 50} {
        lappend levels [format %.2f [expr {$millivolts / 1000.0}]]
    }
    lappend levels [format %.2f $supply]
    return $levels
}

# Gate family of one arc at the nominal supply: a source steps the stage's
# gate (the input, another output or an internal net) and the output is swept.
proc lipole::deck::gate {target topology arc stage} {
    set cell [dict get $topology cell]
    set corner [dict get $target corner]
    set gate [dict get $stage gate]
    set vector [dict get $arc pulldown]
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
        @GATE@ $gate @PORTS@ [join $ports] @GATES@ [join $levels]] [common_map $target $cell]]
    set text [string map $map [template gate]]
    set rows [expr {[llength $levels] * $lipole::sweep_points}]
    set name [safe gate-$cell-$corner-[dict get $arc id]]
    return [dict create name $name text $text outputs [list gate.txt $rows]]
}
