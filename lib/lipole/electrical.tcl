# Cell electrical measurements

namespace eval lipole::electrical {
    # AC frequency, and the gate ramp's start, settling time and longest step
    variable frequency 1e9
    variable ramp_begin 20e-12
    variable ramp_settle 200e-12
    variable ramp_step 1e-12

    # shares of the swing at which the internal gate net's waveform is read
    variable levels {0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.95}
}

# Level of the stage's gate at one of the arc's vectors. A single stage's gate
# is an input and the vector gives it. Any other gate drives a static CMOS
# stage, which inverts it, and sits at the supply while the pull-down conducts.
proc lipole::electrical::gate_level {topology arc stage network supply} {
    set gate [dict get $stage gate]
    if {$gate in [dict get $topology inputs]} {
        return [expr {[dict get $arc $network $gate] ? $supply : 0}]
    }
    return [expr {$network eq "pulldown" ? $supply : 0}]
}

# Sources that hold every input of an AC deck, at the pull-down's vector.
proc lipole::electrical::input_sources {arc inputs supply} {
    return [lmap pin $inputs {
        format "vin_%s in_%s 0 dc %s" [string tolower $pin] [string tolower $pin] \
            [expr {[dict get $arc pulldown $pin] ? $supply : 0}]
    }]
}

# Commands that set every input of an AC deck to a network's vector.
proc lipole::electrical::input_levels {arc inputs network supply} {
    return [lmap pin $inputs {
        format "alter vin_%s dc = %s" [string tolower $pin] [expr {[dict get $arc $network $pin] ? $supply : 0}]
    }]
}

# Output and coupling capacitance of an arc at its two vectors. One instance
# has its output free for the injected current; the other has its output held
# at the rail and its gate driven by the AC source.
proc lipole::deck::outcap {target topology arc stage {joints {}}} {
    set cell [dict get $topology cell]
    set corner [dict get $target corner]
    set supply [lipole::corner $corner supply]
    set frequency $lipole::electrical::frequency
    set gate [dict get $stage gate]
    set output [dict get $arc output]
    set inputs [dict get $topology inputs]
    set outputs [dict get $topology outputs]

    # expose an internal gate net and the internal nodes as extra ports
    set netlist [netlist $target $cell]
    set subckt $cell
    set exposed [expr {$gate ni $inputs && $gate ni $outputs}]
    set extra [expr {$exposed ? [list $gate] : {}}]
    lappend extra {*}$joints
    if {[llength $extra]} {
        lassign [lipole::kit::expose_nets $topology $extra] netlist subckt
    }

    # connect both instances
    set output_ports {}
    set coupling_ports {}
    foreach port [dict get $topology ports] {
        set node [string tolower $port]
        switch -exact -- [string toupper $port] {
            VSS { lappend output_ports 0; lappend coupling_ports 0 }
            VDD { lappend output_ports vdd; lappend coupling_ports vdd }
            default {
                if {$port in $inputs} {
                    lappend output_ports in_$node
                    lappend coupling_ports [expr {$port eq $gate ? "gate" : "in_$node"}]
                } elseif {$port eq $output} {
                    lappend output_ports out
                    lappend coupling_ports held
                } else {
                    lappend output_ports open_$node
                    lappend coupling_ports [expr {$port eq $gate ? "gate" : "open_coupling_$node"}]
                }
            }
        }
    }

    # The first stage still drives the exposed net, and the gate source also
    # carries that stage's current. Only the held output's current is read,
    # which makes the value the net's own coupling to the output, but the
    # source must sit at the rail that the first stage holds, or the two fight.
    if {$exposed} {
        lappend output_ports open_gate
        lappend coupling_ports gate
    }

    # Put 1 uF on every internal node: open at DC, so the node keeps its own
    # level, and a short at 1 GHz, so the output's capacitance leaves the node
    # out and the gate's coupling into the node flows through its meter.
    set index 0
    set holds {}
    foreach joint $joints {
        incr index
        lappend output_ports joint_output_$index
        lappend coupling_ports joint_$index
        lappend holds "chold_output_$index joint_output_$index 0 1u" \
            "vjoint_$index joint_$index joint_held_$index 0" "chold_$index joint_held_$index 0 1u"
    }

    # hold every input and step both instances through the two vectors
    set sources [lipole::electrical::input_sources $arc $inputs $supply]
    set analyses {}
    foreach network {pulldown pullup} {
        lappend analyses {*}[lipole::electrical::input_levels $arc $inputs $network $supply]
        set rail [expr {$network eq "pulldown" ? 0 : $supply}]
        lappend analyses \
            "alter vgate dc = [lipole::electrical::gate_level $topology $arc $stage $network $supply]" \
            "alter vheld dc = $rail" \
            "ac lin 1 $frequency $frequency" \
            "let output = imag(1/v(out))/(2*pi*$frequency)" \
            "let coupling = imag(i(vheld))/(2*pi*$frequency)" \
            "set output_$network = \"\$&output\"" \
            "set coupling_$network = \"\$&coupling\""
        for {set k 1} {$k <= [llength $joints]} {incr k} {
            lappend analyses "let joint = imag(i(vjoint_$k))/(2*pi*$frequency)" \
                "set joint_${k}_$network = \"\$&joint\""
        }
    }
    set values {$output_pulldown $output_pullup $coupling_pulldown $coupling_pullup}
    for {set k 1} {$k <= [llength $joints]} {incr k} {
        append values " \$joint_${k}_pulldown \$joint_${k}_pullup"
    }

    set map [concat [list @NETLIST@ $netlist @SUBCKT@ $subckt @ARC@ [dict get $arc id] \
        @OUTPUT@ $output @GATE@ $gate @SOURCES@ [join $sources \n] \
        @GATE_LEVEL@ [lipole::electrical::gate_level $topology $arc $stage pulldown $supply] \
        @HELD_LEVEL@ 0 @OUTPUT_PORTS@ [join $output_ports] \
        @COUPLING_PORTS@ [join $coupling_ports] @ANALYSES@ [join $analyses \n] \
        @HOLDS@ [join $holds \n] @VALUES@ $values] \
        [common_map $target $cell]]
    set text [string map $map [template outcap]]
    set name [safe outcap-$cell-$corner-[dict get $arc id]]
    return [dict create name $name text $text outputs {outcap.txt 1}]
}

# Read the output and coupling capacitances of a finished outcap run, in fF,
# with the coupling into each internal node (joints, in the deck's order) as
# joints_fF {NET {pulldown X pullup Y}}.
proc lipole::electrical::read_outcap {path name {joints {}}} {
    if {[catch {lipole::run::read_table $path} rows]} {
        error "deck $name: $rows"
    }
    set row [lindex $rows 0]
    set expected [expr {4 + 2 * [llength $joints]}]
    if {[llength $rows] != 1 || [llength $row] != $expected} {
        error "deck $name: $path holds [llength [concat {*}$rows]] values, not the $expected of one row"
    }
    set result {}
    # A gate that reaches the output only through a held internal node has
    # no coupling of its own to it, so a coupling may be zero or of either
    # sign; the output's capacitance must be positive.
    foreach quantity {output_fF output_fF coupling_fF coupling_fF} \
            network {pulldown pullup pulldown pullup} value [lrange $row 0 3] {
        if {$quantity eq "output_fF" && $value <= 0.0} {
            error "deck $name: $quantity at the $network vector is $value, not positive"
        }
        dict set result $quantity $network [format %.4g [expr {$value * 1e15}]]
    }
    dict set result joints_fF {}
    foreach joint $joints {pulldown pullup} [lrange $row 4 end] {
        dict set result joints_fF $joint [dict create pulldown [format %.4g [expr {$pulldown * 1e15}]] \
            pullup [format %.4g [expr {$pullup * 1e15}]]]
    }
    return $result
}

proc lipole::electrical::outcap {target topology arc stage {joints {}}} {
    set deck [lipole::deck::outcap $target $topology $arc $stage $joints]
    set entry [lindex [lipole::run::batch [list $deck] [dict get $target runs]] 0]
    return [read_outcap [file join $entry outcap.txt] [dict get $deck name] $joints]
}

# Levels and times of a transient on a straight input ramp of one slew:
# the input's 50% level and the slew thresholds' levels, in V; the ramp's
# begin and length, the stop time after settle, and the step, at most
# step_limit and a twentieth of the ramp, in s.
# Given the thresholds of a Liberty header and the directions of the input
# and of the measured edge, the slew is a Liberty slew and the levels are
# the header's: input (the input's threshold), output (the edge's delay
# threshold), and low and high (the edge's slew thresholds), in V.
proc lipole::deck::edge_timing {supply slew settle step_limit {thresholds {}} {input rise} {edge rise}} {
    set begin $lipole::electrical::ramp_begin
    if {![llength $thresholds]} {
        lassign $lipole::slew_shares lower upper
        set ramp [expr {$slew / ($upper - $lower)}]
        return [dict create half [format %.4g [expr {0.5 * $supply}]] \
            low [format %.4g [expr {$lower * $supply}]] high [format %.4g [expr {$upper * $supply}]] \
            begin $begin ramp $ramp stop [format %.4g [expr {$begin + $ramp + $settle}]] \
            step [format %.4g [expr {min($step_limit, $ramp / 20.0)}]]]
    }

    # stretch the ramp so that its own slew thresholds lie the derated slew apart
    set ramp [ramp_length $thresholds $input $slew]
    set levels [dict create begin $begin ramp $ramp stop [format %.4g [expr {$begin + $ramp + $settle}]] \
        step [format %.4g [expr {min($step_limit, $ramp / 20.0)}]]]
    foreach {key name direction} [list input input_threshold_pct $input output output_threshold_pct $edge \
            low slew_lower_threshold_pct $edge high slew_upper_threshold_pct $edge] {
        dict set levels $key [format %.4g [expr {[dict get $thresholds ${name}_$direction] / 100.0 * $supply}]]
    }
    return $levels
}

# Length of a straight ramp in one direction whose slew, between that
# direction's slew thresholds and derated, is the Liberty slew given.
proc lipole::deck::ramp_length {thresholds direction slew} {
    set lower [expr {[dict get $thresholds slew_lower_threshold_pct_$direction] / 100.0}]
    set upper [expr {[dict get $thresholds slew_upper_threshold_pct_$direction] / 100.0}]
    return [expr {$slew / [dict get $thresholds slew_derate_from_library] / ($upper - $lower)}]
}

# Direction of the input's move on the edge of the output that the arc's
# network turns on (fall: the pull-down).
proc lipole::deck::input_direction {arc edge} {
    set pin [dict get $arc pin]
    set on [expr {$edge eq "fall" ? "pulldown" : "pullup"}]
    set off [expr {$edge eq "fall" ? "pullup" : "pulldown"}]
    return [expr {[dict get $arc $on $pin] > [dict get $arc $off $pin] ? "rise" : "fall"}]
}

# The input's move on the edge of the output that the arc's network turns
# on: its direction and the points of its ramp.
proc lipole::deck::input_edge {arc edge supply begin ramp} {
    set pin [dict get $arc pin]
    set on [expr {$edge eq "fall" ? "pulldown" : "pullup"}]
    set off [expr {$edge eq "fall" ? "pullup" : "pulldown"}]
    set from [expr {[dict get $arc $off $pin] ? $supply : 0}]
    set to [expr {[dict get $arc $on $pin] ? $supply : 0}]
    return [list [expr {$to > $from ? "rise" : "fall"}] \
        "0 $from $begin $from [format %.4g [expr {$begin + $ramp}]] $to"]
}

# Waveform of a two-stage arc's internal gate net at one input slew: one
# transient for each output load and edge, with the side inputs at the
# arc's vector. The output falls on the edge that turns the pull-down on, and
# the gate net then rises because the output stage inverts it. Each run
# gives the time at which the gate net passes each share of its swing in
# lipole::electrical::levels, from the input's 50% point.
proc lipole::deck::gateramp {target topology arc stage slew loads} {
    set cell [dict get $topology cell]
    set corner [dict get $target corner]
    set supply [lipole::corner $corner supply]
    set pin [dict get $arc pin]
    set gate [dict get $stage gate]
    if {[dict get $stage kind] ne "two-stage" || $gate in [dict get $topology ports]} {
        error "$cell [dict get $arc id]: the gate $gate is not the internal net of a two-stage arc"
    }
    set probe v(xdut.[string tolower [lipole::logic::net_node $topology $gate]])

    # place the input on its own node
    set ports [port_nodes $topology [dict get $arc pulldown] [dict get $arc output]]
    set position [lsearch -exact [dict get $topology ports] $pin]
    set ports [lreplace $ports $position $position in]

    # write one transient for each load and edge at the one slew, each
    # measuring when the gate net passes each level of its swing, from the
    # input's 50% point. A measure that does not resolve prints an error
    # line in the log, on which the run check fails the run.
    set timing [lipole::deck::edge_timing $supply $slew $lipole::electrical::ramp_settle \
        $lipole::electrical::ramp_step]
    dict with timing {}
    set transients {}
    set values {}
    set ramps {}
    set index 0
    foreach load $loads {
        incr index
        foreach edge {fall rise} {
            lassign [input_edge $arc $edge $supply $begin $ramp] input points
            lappend ramps $points

            # the stage inverts, so the gate net rises for a falling output
            set direction [expr {$edge eq "fall" ? "rise" : "fall"}]
            set label ${index}_$edge
            set measures {}
            set names {}
            set count 0
            foreach level $lipole::electrical::levels {
                incr count
                set value [format %.4g [expr {($edge eq "fall" ? $level : 1.0 - $level) * $supply}]]
                lappend measures "meas tran t_${label}_$count trig v(in) val=$half $input=1\
                    targ $probe val=$value $direction=1"
                lappend names "\$&t_${label}_$count"
            }
            lappend transients "alter cload = $load" "alter @vin\[pwl\] = \[ $points \]" \
                "tran $step $stop 0 $step" {*}$measures "set wave_$label = \"[join $names]\""
            lappend values "\$wave_$label"
        }
    }

    set map [concat [list @ARC@ [dict get $arc id] @GATE@ $gate @LOAD@ [lindex $loads 0] \
        @LOADS@ [join $loads] @SLEW@ $slew @RAMP@ [lindex $ramps 0] @PORTS@ [join $ports] \
        @LEVELS@ [join $lipole::electrical::levels] \
        @TRANSIENTS@ [join $transients \n] @VALUES@ [join $values]] \
        [common_map $target $cell]]
    set text [string map $map [template gateramp]]
    set name [safe gateramp-$cell-$corner-[dict get $arc id]-[format %g [expr {$slew * 1e12}]]ps]
    return [dict create name $name text $text outputs {gateramp.txt 1}]
}

# Read a finished gateramp run: load -> edge -> the times, in s from the
# input's 50% point, at which the gate net passes each level; they must
# ascend with the level.
proc lipole::electrical::read_gateramp {path name loads} {
    variable levels
    if {[catch {lipole::run::read_table $path} rows]} {
        error "deck $name: $rows"
    }
    set row [lindex $rows 0]
    set count [llength $levels]
    set expected [expr {2 * $count * [llength $loads]}]
    if {[llength $rows] != 1 || [llength $row] != $expected} {
        error "deck $name: $path holds [llength [concat {*}$rows]] values, not the $expected of one row"
    }
    set result {}
    set index 0
    foreach load $loads {
        foreach edge {fall rise} {
            set times [lrange $row $index [expr {$index + $count - 1}]]
            incr index $count
            set last {}
            foreach time $times level $levels {
                if {![string is double -strict $time]} {
                    error "deck $name: the gate net's time at $level of its swing is $time, not a number"
                }
                if {$last ne {} && $time <= $last} {
                    error "deck $name: the gate net passes $level of its swing at $time s, not after the level below ($last s), at load $load on the $edge edge"
                }
                set last $time
            }
            dict set result $load $edge $times
        }
    }
    return $result
}

# Run the gateramp decks of one arc, one a slew, and read them:
# slew -> load -> edge -> times.
proc lipole::electrical::gateramp {target topology arc stage slews loads} {
    set decks [lmap slew $slews {lipole::deck::gateramp $target $topology $arc $stage $slew $loads}]
    set result {}
    foreach slew $slews deck $decks entry [lipole::run::batch $decks [dict get $target runs]] {
        dict set result $slew [read_gateramp [file join $entry gateramp.txt] [dict get $deck name] $loads]
    }
    return $result
}

# Capacitance of a two-stage arc's internal gate net at its two vectors: the
# net's whole capacitance and its coupling to the arc's input and output.
# One instance has the net exposed and free at DC for the injected current,
# every input held at the vector's level and the output held at the rail.
proc lipole::deck::gatecap {target topology arc stage} {
    set cell [dict get $topology cell]
    set corner [dict get $target corner]
    set supply [lipole::corner $corner supply]
    set frequency $lipole::electrical::frequency
    set pin [dict get $arc pin]
    set gate [dict get $stage gate]
    set output [dict get $arc output]
    set inputs [dict get $topology inputs]
    if {[dict get $stage kind] ne "two-stage" || $gate in [dict get $topology ports]} {
        error "$cell [dict get $arc id]: the gate $gate is not the internal net of a two-stage arc"
    }

    # expose the gate net as an extra port
    lassign [lipole::kit::expose_nets $topology [list $gate]] netlist subckt

    # connect the instance
    set ports {}
    foreach port [dict get $topology ports] {
        set node [string tolower $port]
        switch -exact -- [string toupper $port] {
            VSS { lappend ports 0 }
            VDD { lappend ports vdd }
            default {
                if {$port in $inputs} {
                    lappend ports in_$node
                } elseif {$port eq $output} {
                    lappend ports held
                } else {
                    lappend ports open_$node
                }
            }
        }
    }
    lappend ports gate

    # hold every input and step through the two vectors
    set sources [lipole::electrical::input_sources $arc $inputs $supply]
    set meter vin_[string tolower $pin]
    set analyses {}
    foreach network {pulldown pullup} {
        lappend analyses {*}[lipole::electrical::input_levels $arc $inputs $network $supply]
        set rail [expr {$network eq "pulldown" ? 0 : $supply}]
        lappend analyses \
            "alter vheld dc = $rail" \
            "ac lin 1 $frequency $frequency" \
            "let whole = imag(1/v(gate))/(2*pi*$frequency)" \
            "let input = imag(i($meter)/v(gate))/(2*pi*$frequency)" \
            "let output = imag(i(vheld)/v(gate))/(2*pi*$frequency)" \
            "set gate_$network = \"\$&whole\"" \
            "set input_$network = \"\$&input\"" \
            "set output_$network = \"\$&output\""
    }
    set values {$gate_pulldown $gate_pullup $input_pulldown $input_pullup $output_pulldown $output_pullup}

    set map [concat [list @NETLIST@ $netlist @SUBCKT@ $subckt @ARC@ [dict get $arc id] \
        @GATE@ $gate @PIN@ $pin @OUTPUT@ $output @SOURCES@ [join $sources \n] \
        @HELD_LEVEL@ 0 @PORTS@ [join $ports] @ANALYSES@ [join $analyses \n] @VALUES@ $values] \
        [common_map $target $cell]]
    set text [string map $map [template gatecap]]
    set name [safe gatecap-$cell-$corner-[dict get $arc id]]
    return [dict create name $name text $text outputs {gatecap.txt 1}]
}

# Read the gate net's capacitances of a finished gatecap run, in fF. Only the
# whole capacitance must be positive; a coupling is read as it comes.
proc lipole::electrical::read_gatecap {path name} {
    if {[catch {lipole::run::read_table $path} rows]} {
        error "deck $name: $rows"
    }
    set row [lindex $rows 0]
    if {[llength $rows] != 1 || [llength $row] != 6} {
        error "deck $name: $path holds [llength [concat {*}$rows]] values, not the 6 of one row"
    }
    set result {}
    foreach quantity {gate_fF gate_fF input_fF input_fF output_fF output_fF} \
            network {pulldown pullup pulldown pullup pulldown pullup} value $row {
        if {$quantity eq "gate_fF" && $value <= 0.0} {
            error "deck $name: $quantity at the $network vector is $value, not positive"
        }
        dict set result $quantity $network [format %.4g [expr {$value * 1e15}]]
    }
    return $result
}

proc lipole::electrical::gatecap {target topology arc stage} {
    set deck [lipole::deck::gatecap $target $topology $arc $stage]
    set entry [lindex [lipole::run::batch [list $deck] [dict get $target runs]] 0]
    return [read_gatecap [file join $entry gatecap.txt] [dict get $deck name]]
}
