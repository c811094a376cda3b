# Input pin capacitance

namespace eval lipole::pins {
    variable edge 10e-12
    variable settle 200e-12
}

# One instance for each input pin, whose own source rises and then falls
# while the other inputs hold the side state of the pin's first arc, so the
# output switches and the charge includes the gate's coupling to it. The
# output is left open.
proc lipole::deck::pincap {target topology arcs} {
    set cell [dict get $topology cell]
    set corner [dict get $target corner]
    set supply [lipole::corner $corner supply]
    set edge $lipole::pins::edge
    set settle $lipole::pins::settle
    set rise [expr {$edge * 2}]
    set fall [expr {$rise + $settle}]
    set stop [expr {$fall + $settle}]
    set sources {}
    set instances {}
    set measures {}
    set values {}
    foreach pin [dict get $topology inputs] {
        set arc {}
        foreach candidate $arcs {
            if {[dict get $candidate pin] eq $pin} { set arc $candidate; break }
        }
        if {$arc eq {}} { error "$cell: input $pin switches no output, so it has no side state" }
        set node in_[string tolower $pin]
        set ports [port_nodes $topology [dict get $arc pulldown] {} ${node}_]
        set position [lsearch -exact [dict get $topology ports] $pin]
        set ports [lreplace $ports $position $position $node]
        lappend sources "v$node $node 0 pwl(0 0 $rise 0 [expr {$rise + $edge}] $supply\
            $fall $supply [expr {$fall + $edge}] 0 $stop 0)"
        lappend instances "x$node [join $ports] $cell"
        lappend measures "meas tran q_rise_$node integ i(v$node) from=[expr {$rise / 2}] to=$fall" \
            "meas tran q_fall_$node integ i(v$node) from=$fall to=$stop" \
            "let c_rise_$node = abs(q_rise_$node)/$supply" \
            "let c_fall_$node = abs(q_fall_$node)/$supply"
        lappend values "\$&c_rise_$node \$&c_fall_$node"
    }
    set map [concat [list @SOURCES@ [join $sources \n] @INSTANCES@ [join $instances \n] \
        @MEASURES@ [join $measures \n] @VALUES@ [join $values] @STEP@ 1e-12 @STOP@ $stop] \
        [common_map $target $cell]]
    set text [string map $map [template pincap]]
    return [dict create name [safe pincap-$cell-$corner] text $text outputs {pincap.txt 1}]
}

# Rise and fall capacitance of every input pin, in fF, from a finished run.
proc lipole::pins::read {path topology} {
    set row [lindex [lipole::run::read_table $path] 0]
    set inputs [dict get $topology inputs]
    if {[llength $row] != 2 * [llength $inputs]} {
        error "$path: expected [expr {2 * [llength $inputs]}] values, found [llength $row]"
    }
    set result {}
    foreach pin $inputs {rise fall} $row {
        if {$rise <= 0.0 || $fall <= 0.0} { error "$path: pin $pin has no positive capacitance" }
        dict set result $pin [dict create rise [format %.4g [expr {$rise * 1e15}]] \
            fall [format %.4g [expr {$fall * 1e15}]]]
    }
    return $result
}

# Capacitance of every input pin of cells at a corner: cell → pin → {rise fall}.
proc lipole::pins::capacitances {cells corner} {
    set target [lipole::deck::kit_target $corner]
    set decks {}
    set topologies {}
    foreach cell $cells {
        set topology [lipole::kit::prepare $cell]
        dict set topologies $cell $topology
        set truth [lipole::logic::truth $target $topology]
        lappend decks [lipole::deck::pincap $target $topology [lipole::logic::arcs $topology $truth]]
    }
    set result {}
    foreach cell $cells entry [lipole::run::batch $decks [dict get $target runs]] {
        dict set result $cell [read [file join $entry pincap.txt] [dict get $topologies $cell]]
    }
    return $result
}
