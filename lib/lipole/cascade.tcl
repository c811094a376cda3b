# Cascade: a stage whose gate is another output of the cell, at unequal
# loads on the two outputs, by lipole's own model and by ngspice

namespace eval lipole::cascade {
    variable settle 1e-9
    variable step 0.5e-12
}

# Deck of one two-stage arc whose gate net is an output pin: the input
# ramps at one slew on both edges of the output, with a load on each output;
# it measures the gate output's delay and slew from the input, and the
# output's delay from the input and slew.
proc lipole::deck::cascade {target topology arc stage slew load gate_load} {
    set cell [dict get $topology cell]
    set corner [dict get $target corner]
    set supply [lipole::corner $corner supply]
    set pin [dict get $arc pin]
    set gate [dict get $stage gate]
    set output [dict get $arc output]
    if {[dict get $stage kind] ne "two-stage" || $gate ni [dict get $topology outputs]} {
        error "$cell [dict get $arc id]: the gate $gate is not an output pin of a two-stage arc"
    }

    # place the input, the output and the gate output on their own nodes
    set ports {}
    foreach port [dict get $topology ports] node [port_nodes $topology [dict get $arc pulldown] $output] {
        if {$port eq $pin} {
            lappend ports in
        } elseif {$port eq $gate} {
            lappend ports gate
        } else {
            lappend ports $node
        }
    }
    set timing [edge_timing $supply $slew $lipole::cascade::settle $lipole::cascade::step]
    dict with timing {}

    # one transient for each edge of the output; the gate output moves the
    # other way, as the stage inverts
    set transients {}
    set values {}
    set ramps {}
    set kept {}
    foreach edge {fall rise} {
        lassign [input_edge $arc $edge $supply $begin $ramp] input points
        set other [expr {$edge eq "fall" ? "rise" : "fall"}]
        lappend ramps $points
        set measures {}
        foreach {name node direction} [list gate v(gate) $other output v(out) $edge] {
            if {$direction eq "rise"} {
                set slew_measure "trig $node val=$low rise=1 targ $node val=$high rise=1"
            } else {
                set slew_measure "trig $node val=$high fall=1 targ $node val=$low fall=1"
            }
            lappend measures \
                "meas tran delay_${name}_$edge trig v(in) val=$half $input=1 targ $node val=$half $direction=1" \
                "meas tran slew_${name}_$edge $slew_measure"
            lappend kept "\$&delay_${name}_$edge" "\$&slew_${name}_$edge"
        }
        lappend transients "alter @vin\[pwl\] = \[ $points \]" "tran $step $stop 0 $step" {*}$measures \
            "set kept_$edge = \"[join $kept]\""
        set kept {}
        lappend values "\$kept_$edge"
    }
    set map [concat [list @ARC@ [dict get $arc id] @OUTPUT@ $output @GATE@ $gate @LOAD@ $load \
        @GATE_LOAD@ $gate_load @SLEW@ $slew @RAMP@ [lindex $ramps 0] @PORTS@ [join $ports] \
        @TRANSIENTS@ [join $transients \n] @VALUES@ [join $values]] [common_map $target $cell]]
    set text [string map $map [template cascade]]
    set name [safe cascade-$cell-$corner-[dict get $arc id]-[format %g [expr {$gate_load * 1e15}]]fF]
    return [dict create name $name text $text outputs {cascade.txt 1}]
}

# Read a cascade deck's output: {fall {gate {delay slew} output {delay slew}} rise ...} in s.
proc lipole::cascade::read {path name} {
    if {[catch {lipole::run::read_table $path} rows]} {
        error "deck $name: $rows"
    }
    set row [lindex $rows 0]
    if {[llength $rows] != 1 || [llength $row] != 8} {
        error "deck $name: $path holds [llength [concat {*}$rows]] values, not the 8 of one row"
    }
    set result {}
    foreach edge {fall rise} part [list [lrange $row 0 3] [lrange $row 4 7]] {
        lassign $part gate_delay gate_slew delay slew
        foreach value [list $gate_delay $gate_slew $delay $slew] {
            if {![string is double -strict $value] || $value <= 0.0} {
                error "deck $name: $path gives $value where a positive time belongs"
            }
        }
        dict set result $edge [dict create gate [dict create delay $gate_delay slew $gate_slew] \
            output [dict create delay $delay slew $slew]]
    }
    return $result
}

# The gate output's arc for a two-stage arc whose gate is an output pin: the
# arc from the same input pin to that output in the side state that the
# stage's vectors hold (the gate output's level aside).
proc lipole::cascade::first_arc {model id} {
    set record [dict get $model arcs $id]
    set gate [dict get $record stage gate]
    set pin [dict get $record pin]
    set side [dict remove [dict get $record pulldown vector] $pin $gate]
    set other [lipole::libflow::matching_arc $model $pin $side $gate]
    if {$other eq {}} { error "[dict get $model cell] $id: no arc from $pin to $gate in the side state $side" }
    return $other
}

# Output's delay and slew of a two-stage arc whose gate is another output,
# at one input slew, its own load and a list of loads on the gate output, by
# the timing model (the gate output's arc integrated at its load, its
# waveform, read at the levels of lipole::electrical::levels, then driving
# the stage) and by ngspice. Returns a list of
# {gate_load_fF edge model_delay model_slew ngspice_delay ngspice_slew} in ps.
proc lipole::cascade::compare {corner cell id slew_ps load_fF gate_loads_fF} {
    set target [lipole::deck::kit_target $corner]
    set model [lipole::driver::load [lipole::driver::path $corner $cell models]]
    set topology [lipole::kit::prepare $cell]
    set header [lipole::liberty::header $cell $corner]
    set first [first_arc $model $id]
    set record [dict get $model arcs $id]
    set arc [lipole::libflow::arc_of $record $id]

    # the output capacitances of both arcs and the reference transients
    set decks {}
    foreach name [list $first $id] {
        set each [dict get $model arcs $name]
        lappend decks [lipole::deck::outcap $target $topology [lipole::libflow::arc_of $each $name] \
            [dict get $each stage] [lipole::libflow::joints $each]]
    }
    foreach gate_load $gate_loads_fF {
        lappend decks [lipole::deck::cascade $target $topology $arc [dict get $record stage] \
            [expr {$slew_ps * 1e-12}] [expr {$load_fF * 1e-15}] [expr {$gate_load * 1e-15}]]
    }
    set entries [lipole::run::batch $decks]
    set outcaps {}
    foreach name [list $first $id] entry [lrange $entries 0 1] deck [lrange $decks 0 1] {
        dict set outcaps $name [lipole::electrical::read_outcap [file join $entry outcap.txt] \
            [dict get $deck name] [lipole::libflow::joints [dict get $model arcs $name]]]
    }
    set thresholds [dict get $header thresholds]
    set base [lipole::libflow::context $corner [dict create $first [dict create \
        record [dict get $model arcs $first] outcap [dict get $outcaps $first] ramps {}]] $thresholds]

    set rows {}
    foreach gate_load $gate_loads_fF entry [lrange $entries 2 end] deck [lrange $decks 2 end] {
        set reference [read [file join $entry cascade.txt] [dict get $deck name]]
        foreach edge {fall rise} {
            # the gate output moves the other way, at its own load
            set other [expr {$edge eq "fall" ? "rise" : "fall"}]
            lassign [lipole::libflow::point $base $first $other $slew_ps $gate_load \
                $lipole::electrical::levels] gate_delay gate_slew times
            set ramps [dict create [expr {$slew_ps * 1e-12}] \
                [dict create [expr {$load_fF * 1e-15}] [dict create $edge $times]]]
            set stage [lipole::libflow::context $corner [dict create $id [dict create \
                record $record outcap [dict get $outcaps $id] ramps $ramps]] $thresholds]
            lassign [lipole::libflow::point $stage $id $edge $slew_ps $load_fF] delay transition
            lappend rows [list $gate_load $edge $delay $transition \
                [expr {[dict get $reference $edge output delay] * 1e12}] \
                [expr {[dict get $reference $edge output slew] * 1e12}] \
                $gate_delay $gate_slew \
                [expr {[dict get $reference $edge gate delay] * 1e12}] \
                [expr {[dict get $reference $edge gate slew] * 1e12}]]
        }
    }
    return $rows
}

# The unequal-load comparison of DR12: FAx1's sum output SN, gated by its
# carry output CON, into 0.72 fF while CON drives 0 and 11.5 fF, at a 20 ps
# input slew, by the timing model and by ngspice, within the arcs check's
# bound of 5% or 2 ps.
namespace eval lipole::cascade {
    variable cell FAx1_ASAP7_75t_L
    variable arc A->SN/!B&CI
    variable slew_ps 20
    variable load_fF 0.72
    variable gate_loads_fF {0 11.5}
}

# Whether a figure misses ngspice by more than the bound.
proc lipole::cascade::misses {value reference} {
    if {![string is double -strict $value] || ![string is double -strict $reference]} {
        error "cannot compare $value with $reference"
    }
    return [lipole::libflow::beyond $value $reference $lipole::libflow::bound_share $lipole::libflow::bound_ps]
}

# Pending key of one missed figure.
proc lipole::cascade::key {corner gate_load edge kind} {
    variable cell
    variable arc
    return "lipole-unequal:$cell/$corner/$arc/CON=${gate_load}fF/$edge/$kind"
}

# Misses of the rows of one corner: {key text} for each figure past the bound.
proc lipole::cascade::row_misses {corner rows} {
    set result {}
    foreach row $rows {
        lassign $row gate_load edge delay slew reference_delay reference_slew
        foreach kind {delay slew} value [list $delay $slew] reference [list $reference_delay $reference_slew] {
            if {[misses $value $reference]} {
                lappend result [list [key $corner $gate_load $edge $kind] [format "%.2f ps against %.2f ps in ngspice (%+.1f%%)" \
                    $value $reference [expr {100.0 * ($value - $reference) / $reference}]]]
            }
        }
    }
    return $result
}

# Run the comparison at each corner, write its rows, and hold its misses
# against signoff/pending: a miss must stand there by key, and a row there
# must still miss. Returns the problems found.
proc lipole::cascade::unequal {corners {keys -}} {
    variable cell
    variable arc
    variable slew_ps
    variable load_fF
    variable gate_loads_fF
    if {$keys eq "-"} { set keys [lipole::flow::pending_keys] }
    set problems {}
    set found {}
    foreach corner $corners {
        set rows [compare $corner $cell $arc $slew_ps $load_fF $gate_loads_fF]
        lipole::write_file [lipole::build_dir cascade $corner.txt] $rows
        foreach row $rows {
            lipole::flow::log [format "%s %s at %s, CON %s fF, %s: delay %.2f ps (ngspice %.2f), slew %.2f ps (ngspice %.2f)" \
                $cell $arc $corner {*}[lrange $row 0 1] [lindex $row 2] [lindex $row 4] [lindex $row 3] [lindex $row 5]]
        }
        foreach miss [row_misses $corner $rows] {
            lassign $miss key text
            lappend found $key
            if {$key ni $keys} { lappend problems "$key misses, $text, and is not in signoff/pending" }
        }
    }
    foreach key $keys {
        if {![string match "lipole-unequal:*" $key]} continue
        set corner [lindex [split [string range $key [string length "lipole-unequal:$cell/"] end] /] 0]
        if {$corner in $corners && $key ni $found} {
            lappend problems "$key stands in signoff/pending but no longer misses"
        }
    }
    return $problems
}
