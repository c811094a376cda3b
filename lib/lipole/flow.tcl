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
            [lipole::corner $corner near]]]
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

    # find each cell's logic, arcs and the structure of every network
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
                dict set arc networks [networks $topology $arc $truth $nets]
                dict set arc first [first_stage $topology $arc $truth $nets]
                lappend arcs $arc
            }
            dict set jobs $corner $cell truth $truth
            dict set jobs $corner $cell arcs $arcs
        }
    }

    # build every deck and run them together
    set decks {}
    set slots {}
    foreach corner $corners {
        set supplies [lipole::proof::proof_supplies $corner]
        foreach cell $cells {
            set target [dict get $jobs $corner $cell target]
            set topology [dict get $jobs $corner $cell topology]
            foreach arc [dict get $jobs $corner $cell arcs] {
                set id [dict get $arc id]
                set output [dict get $arc output]
                foreach network {pulldown pullup} {
                    foreach {slot deck} [network_decks $corner $cell $target $topology $arc $network $output $supplies] {
                        lappend slots $slot
                        lappend decks $deck
                    }
                }
                lappend slots [list $corner $cell $id gate]
                lappend decks [lipole::deck::gate $target $topology $arc [dict get $arc stage]]

                # the first stage's families, node capacitances and device families
                if {[dict get $arc first] ne {}} {
                    foreach network {pulldown pullup} {
                        foreach {slot deck} [network_decks $corner $cell $target $topology [dict get $arc first] \
                                $network $output $supplies] {
                            lappend slots $slot
                            lappend decks $deck
                        }
                    }
                }

                # A two-stage arc's input moves before its output stage does, so the
                # rising output is read with the inputs at the pull-up's vector.
                if {[dict get $arc stage kind] eq "two-stage"} {
                    lappend slots [list $corner $cell $id gate_rise]
                    lappend decks [lipole::deck::gate $target $topology $arc [dict get $arc stage] pullup]
                }
            }

            # one transient of the slowest edge a cell, on its first arc
            set arc [lindex [dict get $jobs $corner $cell arcs] 0]
            foreach edge {fall rise} {
                lappend slots [list $corner $cell start $edge]
                lappend decks [lipole::deck::start $target $topology $arc [dict get $arc stage] $edge]
            }
        }
    }
    log "running [llength $decks] decks on [lipole::run::jobs] workers"
    set start [clock milliseconds]
    set entries {}
    foreach slot $slots entry [lipole::run::batch $decks] {
        dict set entries {*}$slot $entry
    }
    log "ran or found [llength $decks] decks in [seconds $start] s"

    # fit every distinct device family once, on the worker pool
    set jobs_run {}
    set fitted {}
    foreach slot $slots {
        lassign $slot corner cell id network kind name family
        if {$kind ne "device" || $family ne "supply"} continue
        set files [dict get $entries $corner $cell $id $network device $name]
        set out [device_path $corner [dict get $files supply]]
        if {$out in $fitted} continue
        lappend fitted $out
        lappend jobs_run [dict create name "fit-device $corner $cell $network $name" kind fit-device \
            args [list $corner $network [dict get $files supply] [dict get $files threshold]] out $out]
    }
    log "fitting [llength $jobs_run] device families on [lipole::run::jobs] workers"
    set start [clock milliseconds]
    set counts [lipole::jobs::run $jobs_run]
    log "fitted [dict get $counts computed] device families and found [dict get $counts found]\
        in [seconds $start] s"

    # compose and prove every arc on the worker pool
    set jobs_run {}
    foreach corner $corners {
        foreach cell $cells {
            set job [dict get $jobs $corner $cell]
            set cell_entries [dict get $entries $corner $cell]
            set starts [starts $corner [lindex [dict get $job arcs] 0] [dict get $cell_entries start]]
            dict set jobs $corner $cell starts $starts
            foreach arc [dict get $job arcs] {
                set path [arc_path $corner $cell [dict get $arc id] job]
                set out [arc_path $corner $cell [dict get $arc id] result]
                set first_entries {}
                if {[dict get $arc first] ne {}} {
                    set first_entries [dict get $cell_entries [dict get $arc first id]]
                }
                lipole::write_file $path [arc_job $corner $arc [dict get $cell_entries [dict get $arc id]] $starts \
                    $first_entries]
                lappend jobs_run [dict create name "prove-arc $corner $cell [dict get $arc id]" kind prove-arc \
                    args [list $path] out $out]
            }
        }
    }
    log "composing and proving [llength $jobs_run] arcs on [lipole::run::jobs] workers"
    set start [clock milliseconds]
    set counts [lipole::jobs::run $jobs_run]
    log "proved [dict get $counts computed] arcs and found [dict get $counts found] in [seconds $start] s"

    # gather each model, then write and deliver it
    set summary {}
    foreach corner $corners {
        foreach cell $cells {
            set model [model_of $corner $cell [dict get $jobs $corner $cell]]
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

# Decks of one network of an arc or of its first stage, as a flat list of
# slot and deck: its supply and near-threshold families, each internal
# node's capacitance and each element's device families, with output as the
# elements' output, so that a first stage's drain is forced at its merged
# net.
proc lipole::flow::network_decks {corner cell target topology arc network output supplies} {
    set id [dict get $arc id]
    set result {}
    dict for {family deck} [family_decks $target $topology $arc $network] {
        lappend result [list $corner $cell $id $network $family] $deck
    }
    set tree [dict get $arc networks $network tree]
    foreach net [lipole::stack::joints $tree] {
        lappend result [list $corner $cell $id $network capacitance $net] \
            [lipole::deck::capacitance $target $topology $arc $network $net]
    }
    foreach element [lipole::stack::leaves $tree] {
        dict set element output $output
        set name [lipole::stack::name $element]
        foreach family {supply threshold} {
            lappend result [list $corner $cell $id $network device $name $family] \
                [lipole::deck::device $target $topology $element $network [dict get $arc $network] $family $supplies]
        }
    }
    return $result
}

# First stage of a two-stage arc whose gate is an internal net: the arc that
# drives that net from the same input pin, with the net as its output. Its
# pull-down network conducts at whichever of the arc's two vectors holds the
# net low, and its pull-up at the other. Empty for every other arc.
proc lipole::flow::first_stage {topology arc truth nets} {
    set cell [dict get $topology cell]
    set stage [dict get $arc stage]
    set gate [dict get $stage gate]
    if {[dict get $stage kind] ne "two-stage" || $gate in [dict get $topology ports]} { return {} }
    set index [lipole::logic::index $topology $truth]
    set vectors {}
    foreach network {pulldown pullup} {
        set vector [dict get $arc $network]
        set level [dict get [lipole::logic::levels $topology $truth $nets $index $vector] $gate]
        if {$level ni {0 1}} { error "$cell [dict get $arc id]: the gate net $gate is not at a rail at the $network vector" }
        dict set vectors $level $vector
    }
    if {[dict size $vectors] != 2} { error "$cell [dict get $arc id]: the gate net $gate does not switch between the arc's vectors" }
    set first [dict create id [dict get $arc id]/first pin [dict get $arc pin] output $gate \
        pulldown [dict get $vectors 0] pullup [dict get $vectors 1]]
    set first_stage [lipole::logic::stage $topology $first $truth $nets]
    if {[dict get $first_stage kind] ne "single" || [dict get $first_stage gate] ne [dict get $arc pin]} {
        error "$cell [dict get $arc id]: the gate net $gate is not driven by the input [dict get $arc pin] alone"
    }
    dict set first stage $first_stage
    dict set first networks [networks $topology $first $truth $nets]
    return $first
}

# Structure of an arc's two networks: the oriented tree of the devices that
# conduct under each network's vector, and the logic level of every gate net
# of either tree at the pull-down vector, which the gate family holds.
proc lipole::flow::networks {topology arc truth nets} {
    set index [lipole::logic::index $topology $truth]
    set output [dict get $arc output]
    set result {}
    set gates {}
    foreach {network rail} {pulldown VSS pullup VDD} {
        set levels [lipole::logic::levels $topology $truth $nets $index [dict get $arc $network]]
        set tree [lipole::stack::tree [lipole::stack::elements $topology $levels $output $rail] $output $rail]
        dict set result $network tree $tree
        foreach element [lipole::stack::leaves $tree] { lappend gates {*}[dict get $element gates] }
    }
    foreach network {pulldown pullup} {
        set held [lipole::logic::levels $topology $truth $nets $index [dict get $arc $network]]
        foreach gate [lsort -unique $gates] {
            dict set result held $network $gate [dict get $held $gate]
        }
    }
    return $result
}

proc lipole::flow::device_path {corner entry} {
    return [lipole::build_dir fit devices $corner [file tail $entry].txt]
}

proc lipole::flow::arc_path {corner cell id kind} {
    return [lipole::build_dir fit arcs $corner $cell [lipole::deck::safe $id]-$kind.txt]
}

# Everything a worker needs to compose and prove one arc, with its first
# stage's networks where it has one.
proc lipole::flow::arc_job {corner arc entries starts {first_entries {}}} {
    set rise [expr {[dict exists $entries gate_rise] ? [dict get $entries gate_rise] : [dict get $entries gate]}]
    set job [dict create corner $corner starts $starts gate [dict get $entries gate] gate_rise $rise \
        record [dict create id [dict get $arc id] pin [dict get $arc pin] \
            output [dict get $arc output] when [dict get $arc when] sense [dict get $arc sense] \
            stage [dict get $arc stage] structure [dict get $arc structure] \
            held [dict get $arc networks held]]]
    dict for {network part} [network_parts $corner $arc $entries] { dict set job $network $part }
    if {[dict get $arc first] ne {}} {
        set first [dict get $arc first]
        dict set job first [dict merge [dict create gate [dict get $first pin] output [dict get $first output] \
            held [dict get $first networks held]] [network_parts $corner $first $first_entries]]
    }
    return $job
}

# Each network of an arc as a job takes it: its vector, tree, device fits,
# families and internal node capacitances.
proc lipole::flow::network_parts {corner arc entries} {
    set parts {}
    foreach network {pulldown pullup} {
        set tree [dict get $arc networks $network tree]
        set devices {}
        foreach element [lipole::stack::leaves $tree] {
            set name [lipole::stack::name $element]
            dict set devices $name [device_path $corner \
                [dict get $entries $network device $name supply]]
        }
        set capacitances {}
        foreach net [lipole::stack::joints $tree] {
            set row [lindex [lipole::run::read_table \
                [file join [dict get $entries $network capacitance $net] capacitance.txt]] 0]
            set value [lindex $row end]
            if {$value <= 0.0} { error "net $net of [dict get $arc id] $network: capacitance $value F is not positive" }
            dict set capacitances $net [format %.4g [expr {$value * 1e15}]]
        }
        dict set parts $network [dict create vector [dict get $arc $network] tree $tree \
            devices $devices supply [dict get $entries $network supply] \
            near [dict get $entries $network near] capacitances $capacitances]
    }
    return $parts
}

# Fit and proof of one device family, written where the arcs read it.
proc lipole::flow::fit_device {corner network supply threshold out} {
    set curves [lipole::fit::read_device_sweep [file join $supply sweep.txt] $network \
        [lipole::proof::proof_supplies $corner]]
    set points [lipole::fit::read_threshold [file join $threshold threshold.txt] $network]
    set phit [lipole::dipole::thermal_voltage [lipole::corner $corner temp]]
    if {[catch {lipole::fit::dipole [fit_points $curves $corner] $points $phit} fit]} {
        error "device family [file tail $supply] at $corner: $fit"
    }
    foreach {key set} {proof parameters protocol_proof protocol refined_proof refined} {
        set proof [lipole::proof::judge [dict get $fit $set] $corner $curves \
            [lipole::proof::proof_supplies $corner]]
        dict unset proof points
        dict set fit $key $proof
    }
    dict set fit key [file tail $supply]
    lipole::write_file $out $fit
}

# Composition and proof of one arc: each network's device dipoles composed on
# the network's own supply family, and the stage current on the gate family.
proc lipole::flow::prove_arc {path out} {
    set job [lipole::read_file $path]
    set corner [dict get $job corner]
    set supply [lipole::corner $corner supply]
    set record [dict get $job record]
    set id [dict get $record id]
    set errors {}
    set composed {}
    foreach network {pulldown pullup} {
        lassign [prove_network $corner [dict get $job $network] $network] part pair points
        foreach point $points { lappend errors "[list $id] $network $point" }
        dict set record $network $part
        dict set composed $network $pair
    }

    # the first stage's networks on their own supply families
    if {[dict exists $job first]} {
        set first [dict create gate [dict get $job first gate] output [dict get $job first output] \
            held [dict get $job first held]]
        foreach network {pulldown pullup} {
            lassign [prove_network $corner [dict get $job first $network] $network] part pair points
            foreach point $points { lappend errors "[list $id/first] $network $point" }
            dict set first $network $part
        }
        dict set record first $first
    }

    # stage current of both composed networks on the gate family, the rising
    # output read on the family held at the pull-up's vector
    set levels [lipole::deck::gate_levels $corner]
    set stage [dict get $record stage]
    foreach {edge file network} {fall gate pulldown rise gate_rise pullup} {
        set rows [lipole::proof::read_gate [file join [dict get $job $file] gate.txt] $levels]
        set held {}
        dict for {net level} [dict get $record held $network] { dict set held $net [expr {$level * $supply}] }
        set edge_errors($edge) [lipole::proof::stage_composed [dict get $composed pullup] \
            [dict get $composed pulldown] $supply $rows [dict get $stage gate] $held [inverting $record]]
    }
    set gate_errors [dict map {level values} $edge_errors(fall) {
        dict set values rise [dict get $edge_errors(rise) $level rise]
    }]
    dict set record gate_family [dict create errors $gate_errors \
        budget [lipole::proof::stage_worst $gate_errors [dict get $job starts]]]
    lipole::write_file $out [list $record $errors]
}

# One network of a job composed from its device fits and proved on its own
# supply family: {part {tree devices} points}, the part as the model holds
# it and the proof's points.
proc lipole::flow::prove_network {corner part network} {
    set devices {}
    set records {}
    dict for {name file} [dict get $part devices] {
        set fit [lipole::read_file $file]
        dict set devices $name [dict get $fit parameters]
        dict set records $name $fit
    }
    if {[catch {curves [dict create supply [dict get $part supply] near [dict get $part near]] \
            $network $corner} curves]} {
        error "$network network, deck \"[deck_title [dict get $part supply]]\" or\
            \"[deck_title [dict get $part near]]\": $curves"
    }
    set proof [lipole::proof::composed [dict get $part tree] $devices $corner $curves]
    set points [dict get $proof points]
    dict unset proof points
    return [list [dict create vector [dict get $part vector] structure [dict get $part tree] \
        capacitances_fF [dict get $part capacitances] devices $records proof $proof] \
        [list [dict get $part tree] $devices] $points]
}

# Title line of the deck that a cache entry holds, or the entry itself.
proc lipole::flow::deck_title {entry} {
    set path [file join $entry deck.sp]
    if {[catch {lipole::read_file $path} text]} { return $entry }
    return [lindex [split $text \n] 0]
}

proc lipole::flow::model_of {corner cell job} {
    set topology [dict get $job topology]
    set model [dict create cell $cell corner $corner kit $lipole::kit::kit \
        flavour [lipole::kit::flavour $cell] \
        supply [lipole::corner $corner supply] temp [lipole::corner $corner temp] \
        fit_supplies [lipole::corner $corner fit] \
        validation_supplies [lipole::corner $corner validation] \
        near_supplies [lipole::corner $corner near] \
        inputs [dict get $topology inputs] outputs [dict get $topology outputs] \
        truth [dict get $job truth] start [dict get $job starts]]
    set arcs {}
    set errors {}
    foreach arc [dict get $job arcs] {
        set id [dict get $arc id]
        lassign [lipole::read_file [arc_path $corner $cell $id result]] record points
        dict unset record id
        lappend errors {*}$points
        dict set arcs $id $record
    }
    dict set model arcs $arcs
    lassign [lipole::proof::model_worst $model] worst where
    dict set model worst_pct $worst
    dict set model worst_at $where
    set header "# Generated by lipole drivers (lib/lipole/flow.tcl): error of every proof point of the composed networks of $cell at $corner\n# arc network supply vd percent_of_idsat\n"
    lipole::write_file [errors_path $corner $cell] $header[join $errors \n]\n
    return $model
}

proc lipole::flow::errors_path {corner cell} {
    return [lipole::build_dir errors $corner $cell.txt]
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
