# Driver stage: logic, sweeps, fit, proof and delivery

namespace eval lipole::flow {}

proc lipole::flow::log {message} {
    puts stderr "lipole: $message"
    flush stderr
}

proc lipole::flow::seconds {start} {
    return [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
}

proc lipole::flow::pending_keys {{path {}}} {
    if {$path eq {}} { set path [file join $lipole::root signoff pending] }
    if {![file readable $path]} { error "cannot read $path" }
    set keys {}
    foreach line [split [lipole::read_file $path] \n] {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} continue
        lappend keys [lindex [regexp -inline {^\S+} $line] 0]
    }
    return $keys
}

# A model is delivered unless signoff/pending leaves it out by name.
proc lipole::flow::delivered {cell corner {keys -}} {
    if {$keys eq "-"} { set keys [pending_keys] }
    return [expr {"lipole-driver:$cell/$corner" ni $keys}]
}

# Every miss must stand in signoff/pending, and every such row must still
# miss; worsts maps CELL/CORNER to its worst error in percent.
proc lipole::flow::pending_problems {worsts keys} {
    set problems {}
    dict for {name worst} $worsts {
        if {![string is double -strict $worst]} { error "$name has no worst error: '$worst'" }
        lassign [split $name /] cell corner
        set missed [expr {$worst > $lipole::proof::bound_pct}]
        set listed [expr {![delivered $cell $corner $keys]}]
        if {$missed && !$listed} {
            lappend problems "$cell at $corner misses with $worst% and is not in signoff/pending"
        } elseif {$listed && !$missed} {
            lappend problems "$cell at $corner meets the bound ($worst%) but signoff/pending leaves it out"
        }
    }
    return $problems
}

proc lipole::flow::check_pending {cells corners} {
    set worsts {}
    foreach corner $corners {
        foreach cell $cells {
            set model [lipole::driver::load [lipole::driver::path $corner $cell fit]]
            dict set worsts $cell/$corner [dict get $model worst_pct]
        }
    }
    return [pending_problems $worsts [pending_keys]]
}

proc lipole::flow::family_decks {target topology arc network} {
    set corner [dict get $target corner]
    return [list \
        supply [lipole::deck::sweep $target $topology $arc $network supply \
            [lipole::proof::proof_supplies $corner]] \
        near [lipole::deck::sweep $target $topology $arc $network near-threshold \
            [lipole::corner $corner near]] \
        threshold [lipole::deck::threshold $target $topology $arc $network]]
}

# Curves of every family of one network, keyed by supply.
proc lipole::flow::curves {entries network corner} {
    set curves [lipole::fit::read_sweep [file join [dict get $entries supply] sweep.txt] \
        $network [lipole::proof::proof_supplies $corner]]
    set near [lipole::fit::read_sweep [file join [dict get $entries near] sweep.txt] \
        $network [lipole::corner $corner near]]
    return [dict merge $curves $near]
}

# The fit reads the even points of the two fit-supply curves and the threshold family.
proc lipole::flow::fit_points {curves corner} {
    set fit {}
    foreach supply [lsort -real [lipole::corner $corner fit]] {
        set key [format %.2f $supply]
        dict set fit $key [lipole::fit::even [dict get $curves $key]]
    }
    return $fit
}

proc lipole::flow::drivers {cells corners} {
    set jobs {}

    # find each cell's logic and arcs at each corner
    set logic_decks {}
    foreach corner $corners {
        set target [lipole::deck::kit_target $corner]
        foreach cell $cells {
            set topology [lipole::kit::prepare $cell]
            dict set jobs $corner $cell topology $topology
            dict set jobs $corner $cell target $target
        }
    }
    foreach corner $corners {
        foreach cell $cells {
            set topology [dict get $jobs $corner $cell topology]
            set target [dict get $jobs $corner $cell target]
            set truth [lipole::logic::truth $target $topology]
            set nets [lipole::logic::nets $target $topology]
            set arcs {}
            foreach arc [lipole::logic::arcs $topology $truth] {
                dict set arc stage [lipole::logic::stage $topology $arc $truth $nets]
                dict set arc structure [lipole::logic::structure $topology $arc $truth $nets]
                lappend arcs $arc
            }
            dict set jobs $corner $cell truth $truth
            dict set jobs $corner $cell arcs $arcs
        }
    }

    # build every sweep deck and run them together
    set decks {}
    set slots {}
    foreach corner $corners {
        foreach cell $cells {
            set target [dict get $jobs $corner $cell target]
            set topology [dict get $jobs $corner $cell topology]
            foreach arc [dict get $jobs $corner $cell arcs] {
                foreach network {pulldown pullup} {
                    dict for {family deck} [family_decks $target $topology $arc $network] {
                        lappend slots [list $corner $cell [dict get $arc id] $network $family]
                        lappend decks $deck
                    }
                }
                lappend slots [list $corner $cell [dict get $arc id] gate]
                lappend decks [lipole::deck::gate $target $topology $arc [dict get $arc stage]]
            }

            # one transient of the slowest edge a cell, on its first arc
            set arc [lindex [dict get $jobs $corner $cell arcs] 0]
            foreach edge {fall rise} {
                lappend slots [list $corner $cell start $edge]
                lappend decks [lipole::deck::start $target $topology $arc [dict get $arc stage] $edge]
            }
        }
    }
    log "running [llength $decks] sweep decks on [lipole::run::jobs] workers"
    set start [clock milliseconds]
    set entries {}
    foreach slot $slots entry [lipole::run::batch $decks] {
        dict set entries {*}$slot $entry
    }
    log "ran or found [llength $decks] decks in [seconds $start] s"

    # fit and prove every network on the worker pool
    set commands {}
    foreach slot $slots {
        lassign $slot corner cell id network
        if {$network ni {pulldown pullup} || [lindex $slot 4] ne "supply"} continue
        set out [network_path $corner $cell $id $network]
        file delete $out
        lappend commands [list [info nameofexecutable] [file join $lipole::root bin lipole] \
            fit-network $corner $cell $id $network [dict get $entries $corner $cell $id $network] $out]
    }
    log "fitting [llength $commands] networks on [lipole::run::jobs] workers"
    set start [clock milliseconds]
    lipole::run::commands $commands
    log "fitted [llength $commands] networks in [seconds $start] s"

    # gather each model, then write and deliver it
    set summary {}
    foreach corner $corners {
        foreach cell $cells {
            set model [model_of $corner $cell [dict get $jobs $corner $cell] \
                [dict get $entries $corner $cell]]
            lipole::driver::write [lipole::driver::path $corner $cell fit] $model \
                "lipole drivers (lib/lipole/flow.tcl)"
            set delivered [lipole::driver::path $corner $cell models]
            file delete $delivered
            if {[delivered $cell $corner]} {
                file mkdir [file dirname $delivered]
                file copy [lipole::driver::path $corner $cell fit] $delivered
            }
            log "$cell at $corner: worst [dict get $model worst_pct]% of Idsat at [dict get $model worst_at]"
            dict set summary $corner $cell [dict get $model worst_pct]
        }
    }
    return $summary
}

proc lipole::flow::model_of {corner cell job entries} {
    set topology [dict get $job topology]
    set model [dict create cell $cell corner $corner kit $lipole::kit::kit \
        flavour [lipole::kit::flavour $cell] \
        supply [lipole::corner $corner supply] temp [lipole::corner $corner temp] \
        fit_supplies [lipole::corner $corner fit] \
        validation_supplies [lipole::corner $corner validation] \
        near_supplies [lipole::corner $corner near] \
        inputs [dict get $topology inputs] outputs [dict get $topology outputs] \
        truth [dict get $job truth]]
    set starts [starts $corner [lindex [dict get $job arcs] 0] [dict get $entries start]]
    dict set model start $starts
    set arcs {}
    set errors {}
    foreach arc [dict get $job arcs] {
        set id [dict get $arc id]
        set record [dict create pin [dict get $arc pin] output [dict get $arc output] \
            when [dict get $arc when] sense [dict get $arc sense] stage [dict get $arc stage] \
            structure [dict get $arc structure]]
        foreach network {pulldown pullup} {
            lassign [lipole::read_file [network_path $corner $cell $id $network]] dipole points
            foreach point $points {
                lappend errors "[list $id] $network $point"
            }
            dict set dipole vector [dict get $arc $network]
            dict set record $network $dipole
        }
        dict set record gate_family [gate_record $corner $record [dict get $entries $id gate] $starts]
        dict set arcs $id $record
    }
    dict set model arcs $arcs
    lassign [lipole::proof::model_worst $model] worst where
    dict set model worst_pct $worst
    dict set model worst_at $where
    set header "# Generated by lipole drivers (lib/lipole/flow.tcl): error of every validation point of $cell at $corner\n# arc network supply vd percent_of_idsat\n"
    lipole::write_file [errors_path $corner $cell] $header[join $errors \n]\n
    return $model
}

proc lipole::flow::errors_path {corner cell} {
    return [lipole::build_dir errors $corner $cell.txt]
}

proc lipole::flow::network_path {corner cell id network} {
    return [lipole::build_dir fit networks $corner $cell [lipole::deck::safe $id]-$network.txt]
}

# Fit and proof of one network, written where the model's gathering reads it.
proc lipole::flow::fit_network {corner cell id network entries out} {
    if {[catch {dipole_record $corner $network $entries} result]} {
        error "$cell $id $network at $corner: $result"
    }
    lipole::write_file $out $result
}

# Fit and proof of one network: the model record and the written set's
# error at every validation point.
proc lipole::flow::dipole_record {corner network entries} {
    set curves [curves $entries $network $corner]
    set threshold [lipole::fit::read_threshold \
        [file join [dict get $entries threshold] threshold.txt] $network]
    set phit [lipole::dipole::thermal_voltage [lipole::corner $corner temp]]
    set fit [lipole::fit::dipole [fit_points $curves $corner] $threshold $phit]
    foreach {key set} {proof parameters protocol_proof protocol refined_proof refined} {
        set proof [lipole::proof::dipole [dict get $fit $set] $corner $curves]
        if {$key eq "proof"} { set points [dict get $proof points] }
        dict unset proof points
        dict set fit $key $proof
    }
    return [list $fit $points]
}

# Inverting stage: the gate's high level turns the pull-down on.
proc lipole::flow::inverting {record} {
    return [expr {[dict get $record stage kind] eq "two-stage"
        || [dict get $record sense] eq "negative_unate"}]
}

# Lowest drive of the turning-on network during the output swing of the
# slowest edge, for each edge, from the cell's transients on its first arc.
proc lipole::flow::starts {corner arc entries} {
    set supply [lipole::corner $corner supply]
    set result [dict create arc [dict get $arc id]]
    foreach edge {fall rise} {
        set rows [lipole::run::read_table [file join [dict get $entries $edge] start.txt]]
        dict set result $edge [lipole::proof::swing_drive $rows $edge $supply [inverting $arc]]
    }
    return $result
}

# Stage current of the fitted dipoles on the gate family of one arc.
proc lipole::flow::gate_record {corner record entry starts} {
    set levels [lipole::deck::gate_levels $corner]
    set rows [lipole::proof::read_gate [file join $entry gate.txt] $levels]
    set errors [lipole::proof::stage [dict get $record pullup parameters] \
        [dict get $record pulldown parameters] [lipole::corner $corner supply] $rows \
        [inverting $record]]
    return [dict create errors $errors budget [lipole::proof::stage_worst $errors $starts]]
}
