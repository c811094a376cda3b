# Delay stage: nets against their reference runs, and the nets bench

namespace eval lipole::dcalcflow {
    # the CI sample: at each corner its input slews and nets, both edges
    variable sample {
        tt {slews {10 80} nets {invx1_m2_10 invx1_m3_100 bufx8_m2_150 invx1_fanout4_m2 nand2_m3_25
            nand2_trunk3_m3 aoi22_m2_50 aoi22_fanout4_m3 xor2_m4_40 xor2_spread3_m2 bufx8_trunk4_m4
            bufx8_m5_300}}
        ss {slews {20} nets {bufx8_m2_150 invx1_m3_100 nand2_trunk3_m3 xor2_spread3_m2}}
        ff {slews {20} nets {bufx8_m2_150 nand2_m2m4_120 aoi22_trunk2_m2m3 xor2_m3_15}}
    }

    # every net of make all takes these slews
    variable slews {10 80}

    # the net of each corner on which the sample checks the step rule once
    # more, and the net whose driving point the pi-swap fault moves
    variable step_nets {tt invx1_m3_100 ss bufx8_m2_150 ff nand2_m2m4_120}
    variable fault_net bufx8_m2_150
}

proc lipole::dcalcflow::result_path {corner name} {
    return [lipole::build_dir dcalc $corner $name.tcl]
}

proc lipole::dcalcflow::receivers_path {corner} {
    return [lipole::build_dir dcalc $corner receivers.tcl]
}

# Nets and slews of a corner: the sample's, or with every set, every net
# of tests/cases/nets at the slews of make all and of the sample, so that
# every item of the sample is among them.
proc lipole::dcalcflow::plan {corner every} {
    variable sample
    variable slews
    if {![dict exists $sample $corner]} { error "the sample has no corner $corner" }
    if {$every} {
        return [list [lmap path [lipole::netflow::descriptions] {file rootname [file tail $path]}] \
            [lsort -real -unique [concat $slews [dict get $sample $corner slews]]]]
    }
    return [list [dict get $sample $corner nets] [dict get $sample $corner slews]]
}

# A net's tree written as SPEF and read back, which every figure is
# computed from.
proc lipole::dcalcflow::network {corner name layers} {
    set path [file join $lipole::root tests cases nets $name.tcl]
    set description [lipole::nets::read_net $path]
    set spef [lipole::build_dir spef $corner $name.spef]
    lipole::nets::write_spef [lipole::nets::tree $description $layers] $spef
    return [list $description [lipole::nets::read_spef $spef]]
}

# The model's arc that switches pin with the other inputs at side.
proc lipole::dcalcflow::arc_id {model pin side} {
    set id [lipole::libflow::matching_arc $model $pin $side]
    if {$id eq {}} { error "[dict get $model cell] has no arc from $pin with the other inputs at $side" }
    return $id
}

# Timing context state of one arc of a delivered model: the record, its
# output capacitance and, for a two-stage arc, its internal net's measured
# waveforms, from the same decks as the Liberty's.
proc lipole::dcalcflow::arc_state {corner cell model id header} {
    set target [lipole::deck::kit_target $corner]
    set topology [lipole::kit::prepare $cell]
    set record [dict get $model arcs $id]
    set arc [lipole::libflow::arc_of $record $id]
    set slews [lmap value [dict get $header template index_1] {expr {$value * 1e-12}}]
    set loads [lmap value [dict get $header template index_2] {expr {$value * 1e-15}}]
    set decks [list [lipole::deck::outcap $target $topology $arc [dict get $record stage] \
        [lipole::libflow::joints $record]]]
    if {[dict get $record stage kind] eq "two-stage"} {
        foreach slew $slews {
            lappend decks [lipole::deck::gateramp $target $topology $arc [dict get $record stage] $slew $loads]
        }
    }
    set entries [lipole::run::batch $decks]
    set outcap [lipole::electrical::read_outcap [file join [lindex $entries 0] outcap.txt] \
        [dict get [lindex $decks 0] name] [lipole::libflow::joints $record]]
    set ramps {}
    foreach slew $slews entry [lrange $entries 1 end] deck [lrange $decks 1 end] {
        if {$entry eq {}} break
        dict set ramps $slew [lipole::electrical::read_gateramp [file join $entry gateramp.txt] \
            [dict get $deck name] $loads]
    }
    return [dict create record $record outcap $outcap ramps $ramps]
}

# Delay and slew tables of one arc from the Liberty stage's tables of its
# pin and output: {index_1 index_2 fall {delay slew} rise {delay slew}}.
proc lipole::dcalcflow::arc_tables {corner cell record id} {
    set path [lipole::libflow::job_path $corner $cell [dict get $record pin]->[dict get $record output] tables]
    if {![file readable $path]} { error "$cell at $corner: no tables $path; run lipole liberty first" }
    set tables [lipole::read_file $path]
    if {![dict exists $tables states $id]} { error "$path holds no tables of $id" }
    return [dict merge [dict create index_1 [dict get $tables index_1] index_2 [dict get $tables index_2]] \
        [dict get $tables states $id]]
}

# Receiver tables of a net: INSTANCE -> edge -> {{slew_ps low_fF high_fF} ...}.
proc lipole::dcalcflow::net_tables {network receivers} {
    set result {}
    dict for {instance receiver} [dict get $network receivers] {
        set cell [dict get $receiver cell]
        set pin [dict get $receiver pin]
        if {![dict exists $receivers $cell $pin]} {
            error "net [dict get $network name]: receiver $instance ($cell $pin) has no capacitance"
        }
        foreach edge {fall rise} {
            dict set result $instance $edge [lmap row [dict get $receivers $cell $pin $edge] {
                lassign $row slew low high
                list [expr {$slew * 1e12}] [expr {$low * 1e15}] [expr {$high * 1e15}]
            }]
        }
    }
    return $result
}

# Run the delay stage at some corners: every net (every 1) or the sample,
# or only the nets named; with reference 1 also the ladder runs of the
# kit's netlists. Writes one result file a net and corner.
proc lipole::dcalcflow::delays {corners {every 0} {names {}} {reference 0}} {
    variable step_nets
    set layers [lipole::nets::layer_rc]
    set keys [lipole::flow::pending_keys]
    foreach corner $corners {
        set start [clock milliseconds]
        lassign [plan $corner $every] planned slews
        if {[llength $names]} {
            foreach name $names {
                if {$name ni [lmap path [lipole::netflow::descriptions] {file rootname [file tail $path]}]} {
                    error "no net $name in tests/cases/nets"
                }
            }
            set planned $names
        }
        set delivered [lipole::libflow::cells $corner $keys]

        # build every net and find its cells
        set nets {}
        set cells {}
        foreach name $planned {
            lassign [network $corner $name $layers] description back
            set driver [dict get $back driver cell]
            if {$driver ni $delivered} {
                if {!$every} { error "net $name at $corner: its driver $driver is not delivered there" }
                lipole::flow::log "net $name at $corner left out: its driver $driver is not delivered there"
                continue
            }
            dict set nets $name $back
            lappend cells $driver
            dict for {instance receiver} [dict get $back receivers] { lappend cells [dict get $receiver cell] }
        }
        set cells [lsort -unique $cells]
        set sides [lipole::netflow::sides $cells $corner]

        # receiver capacitances at the kit's slews
        set headers {}
        foreach cell $cells { dict set headers $cell [lipole::liberty::header $cell $corner] }
        set table_slews [lmap value [dict get $headers [lindex $cells 0] template index_1] {expr {$value * 1e-12}}]
        set receivers [lipole::reference::receivers [lipole::deck::kit_target $corner] $cells $sides $table_slews]
        lipole::write_file [receivers_path $corner] \
            "# Generated by lipole delays (lib/lipole/dcalcflow.tcl): receiver capacitances at $corner\n[list sides $sides receivers $receivers]\n"

        # one job a net for the worker pool
        set commands {}
        set outputs {}
        dict for {name back} $nets {
            set cell [dict get $back driver cell]
            set model [lipole::driver::load [lipole::driver::path $corner $cell models]]
            set pin [lindex [dict get [lipole::nets::cell_pins $cell] inputs] 0]
            set id [arc_id $model $pin [dict get $sides $cell $pin]]
            set header [dict get $headers $cell]
            set items {}
            foreach edge {fall rise} { foreach slew $slews { lappend items [list $edge $slew] } }
            set check [expr {$every || ([dict exists $step_nets $corner] && [dict get $step_nets $corner] eq $name)}]
            set job [lipole::build_dir dcalc $corner $name.job]
            set out [result_path $corner $name]
            file delete $out
            lipole::write_file $job [dict create corner $corner name $name network $back \
                cell $cell id $id arc [lipole::libflow::arc_of [dict get $model arcs $id] $id] sides $sides \
                state [arc_state $corner $cell $model $id $header] thresholds [dict get $header thresholds] \
                tables [arc_tables $corner $cell [dict get $model arcs $id] $id] \
                receivers [net_tables $back $receivers] items $items check $check]
            lappend commands [list [info nameofexecutable] [file join $lipole::root bin lipole] delay-net $job $out]
            lappend outputs $name $out
        }
        lipole::flow::log "integrating [dict size $nets] nets at $corner on [lipole::run::jobs] workers"
        set integrated [clock milliseconds]
        lipole::run::commands $commands
        lipole::flow::log "integrated [dict size $nets] nets at $corner in [lipole::flow::seconds $integrated] s"

        # the ladder runs of the kit's netlists
        if {$reference} {
            set decks {}
            set slots {}
            foreach {name out} $outputs {
                set result [lipole::read_file $out]
                foreach item [dict get $result items] {
                    lassign [dict get $item key] edge slew
                    lappend decks [lipole::deck::ladder [lipole::deck::kit_target $corner] [dict get $result network] \
                        [dict get $result sides] [dict get $result arc] $edge [expr {$slew * 1e-12}] [hint $item]]
                    lappend slots [list $name $edge $slew]
                }
            }
            lipole::flow::log "running [llength $decks] ladder decks at $corner"
            set entries [lipole::run::batch $decks]
            set found {}
            foreach slot $slots deck $decks entry $entries {
                lassign $slot name edge slew
                dict set found $name [list $edge $slew] [reference_of $entry $deck [dict get $nets $name]]
            }
            foreach {name out} $outputs {
                set result [lipole::read_file $out]
                dict set result items [lmap item [dict get $result items] {
                    dict set item reference [dict get $found $name [dict get $item key]]
                }]
                lipole::write_file $out $result
            }
        }
        lipole::flow::log "delay stage at $corner: [dict size $nets] nets in [lipole::flow::seconds $start] s"
    }
}

# Latest time, in s from the input's 50% point, at which an item puts a
# pin past its last threshold, which the ladder runs take to size their
# length: the largest delay plus slew of the driving point and the sinks.
proc lipole::dcalcflow::hint {item} {
    set latest [tcl::mathop::+ {*}[dict get $item dp]]
    dict for {instance pair} [dict get $item sinks] {
        set latest [expr {max($latest, [tcl::mathop::+ {*}$pair])}]
    }
    return [expr {$latest * 1e-12}]
}

# Reference figures of a ladder run in ps: {dp {delay slew} sinks
# INSTANCE -> {delay slew} seconds S}.
proc lipole::dcalcflow::reference_of {entry deck network} {
    set read [lipole::reference::read_ladder [file join $entry ladder.txt] [file join $entry run.log] \
        [dict get $deck name] [dict keys [dict get $network receivers]]]
    return [dict create dp [list [expr {[dict get $read dp delay] * 1e12}] [expr {[dict get $read dp slew] * 1e12}]] \
        sinks [dict map {instance pair} [dict get $read sinks] {
            list [expr {[dict get $pair delay] * 1e12}] [expr {[dict get $pair slew] * 1e12}]
        }] seconds [dict get $read seconds]]
}

# The worker's part: every item of one net's job, with the effective
# capacitances, the cell delay of lipole's own table at them and, where the
# job asks, the step rule checked once more.
proc lipole::dcalcflow::net_job {path out} {
    set job [lipole::read_file $path]
    set id [dict get $job id]
    set context [lipole::libflow::context [dict get $job corner] [dict create $id [dict get $job state]] \
        [dict get $job thresholds]]
    set network [dict get $job network]
    set ladder [lipole::dcalc::ladder $network]
    set tables [dict get $job tables]
    set items {}
    foreach item [dict get $job items] {
        lassign $item edge slew
        set start [clock microseconds]
        set tables_of_edge [dict map {instance edges} [dict get $job receivers] {dict get $edges $edge}]
        set input [list slew_ps $slew]
        set result [lipole::dcalc::evaluate $context $id $edge $input $network $ladder $tables_of_edge]
        set effective [lipole::dcalc::effective $context $id $edge $input [dict get $result pi]]
        set nldm [list \
            [lipole::libflow::interpolate [dict get $tables index_1] [dict get $tables index_2] \
                [dict get $tables $edge delay] $slew [lindex $effective 0 0] 1] \
            [lipole::libflow::interpolate [dict get $tables index_1] [dict get $tables index_2] \
                [dict get $tables $edge slew] $slew [lindex $effective 1 0] 1]]
        set entry [dict create key $item pi [dict get $result pi] moments [dict get $result moments] \
            elmore [dict get $result elmore] dp [dict get $result dp] sinks [dict get $result sinks] \
            caps [dict get $result caps] passes [dict get $result passes] step [dict get $result step] \
            move [dict get $result move] far_seconds [dict get $result far_seconds] \
            effective $effective nldm $nldm]

        # halve the settled steps once more and see that no figure moves
        if {[dict get $job check]} {
            set finer [lipole::dcalc::far_end $ladder [dict get $result caps] [dict get $result source] \
                [expr {0.5 * [dict get $result step]}] [dict get $result from] [dict get $result to] \
                [dict get $result switch] [dict get $result marks]]
            set check [lipole::dcalc::largest_move [dict get $result times] $finer]
            if {$check > $lipole::dcalc::settle_ps} {
                error "net [dict get $job name] at [dict get $job corner], $edge at $slew ps: halving the far end's\
                    settled steps once more moved a figure by [format %.4f $check] ps"
            }
            dict set entry check_move $check
        }
        dict set entry seconds [expr {([clock microseconds] - $start) * 1e-6}]
        lappend items $entry
    }
    lipole::write_file $out [dict create corner [dict get $job corner] name [dict get $job name] \
        network $network cell [dict get $job cell] id $id arc [dict get $job arc] sides [dict get $job sides] \
        items $items]
}

# Delay calculation of one net of a SPEF file against a driver model file,
# for the command line and OpenSTA's shell: the pi model, the effective
# capacitances and every sink's delay and slew, as text. The receivers'
# capacitances and side inputs come from the delay stage's file of the
# model's corner, or from -receivers.
proc ::lipole::dcalc {spef model_path args} {
    set options [dict create -net {} -slew 20 -edge both -arc {} -receivers {}]
    foreach {name value} $args {
        if {![dict exists $options $name]} { error "unknown option $name (known: [join [dict keys $options] {, }])" }
        dict set options $name $value
    }
    if {[llength $args] % 2} { error "option [lindex $args end] has no value" }
    set slew [dict get $options -slew]
    if {![string is double -strict $slew] || $slew <= 0.0} { error "the input slew must be a positive number of ps, not '$slew'" }
    set edges [dict get $options -edge]
    if {$edges eq "both"} { set edges {fall rise} }
    foreach edge $edges { if {$edge ni {fall rise}} { error "the edge must be fall, rise or both, not '$edge'" } }

    # read the net and the model
    if {[catch {lipole::nets::read_spef $spef} network]} {
        set named [expr {[dict get $options -net] ne {} ? " (net [dict get $options -net])" : ""}]
        error "SPEF $spef$named does not parse: $network"
    }
    set name [dict get $network name]
    if {[dict get $options -net] ne {} && [dict get $options -net] ne $name} {
        error "$spef holds no net [dict get $options -net] (its net is $name)"
    }
    set model [lipole::driver::load $model_path]
    set cell [dict get $network driver cell]
    if {[lipole::nets::cell_pins $cell] eq {}} { error "$spef net $name: the driver cell $cell is not known to lipole" }
    if {$cell ne [dict get $model cell]} {
        error "$spef net $name: the driver cell $cell is not the model's cell [dict get $model cell] ($model_path)"
    }
    set corner [dict get $model corner]
    set file [dict get $options -receivers]
    if {$file eq {}} { set file [lipole::dcalcflow::receivers_path $corner] }
    if {![file readable $file]} { error "$spef net $name: no receiver capacitances $file; run lipole delays at $corner first" }
    set saved [lipole::read_file $file]
    set lines [lmap line [split $saved \n] {expr {[string index $line 0] eq "#" ? [continue] : $line}}]
    set saved [join $lines \n]
    foreach key {sides receivers} {
        if {[catch {dict get $saved $key}]} { error "$file is not a file of receiver capacitances (no $key)" }
    }
    dict for {instance receiver} [dict get $network receivers] {
        if {![dict exists $saved receivers [dict get $receiver cell] [dict get $receiver pin]]} {
            error "$spef net $name: sink $instance/[dict get $receiver pin] ([dict get $receiver cell]) has no receiver capacitance in $file"
        }
    }

    # the driver's arc and its timing context
    set id [dict get $options -arc]
    if {$id eq {}} {
        set pin [lindex [dict get [lipole::nets::cell_pins $cell] inputs] 0]
        if {![dict exists $saved sides $cell $pin]} { error "$file gives no side inputs of $cell pin $pin" }
        set id [lipole::dcalcflow::arc_id $model $pin [dict get $saved sides $cell $pin]]
    } elseif {![dict exists $model arcs $id]} {
        error "$cell has no arc $id (arcs: [join [dict keys [dict get $model arcs]] {, }])"
    }
    set header [lipole::liberty::header $cell $corner]
    set context [lipole::libflow::context $corner \
        [dict create $id [lipole::dcalcflow::arc_state $corner $cell $model $id $header]] [dict get $header thresholds]]
    set ladder [lipole::dcalc::ladder $network]
    set tables [lipole::dcalcflow::net_tables $network [dict get $saved receivers]]

    # every edge
    set lines [list "net $name at $corner: driver $cell $id, input slew $slew ps"]
    foreach edge $edges {
        set of_edge [dict map {instance edges} $tables {dict get $edges $edge}]
        set result [lipole::dcalc::evaluate $context $id $edge [list slew_ps $slew] $network $ladder $of_edge]
        lassign [dict get $result pi] c1 r c2 extra
        lassign [dict get $result dp] delay transition
        lassign [lipole::dcalc::effective $context $id $edge [list slew_ps $slew] [dict get $result pi]] first second
        lappend lines "$edge: pi C1 [format %.4f $c1] fF, R [format %.4f $r] kohm, C2 [format %.4f $c2] fF,\
            and [format %.4f $extra] fF more on C2 past the receivers' input threshold" \
            "$edge: driving point delay [format %.3f $delay] ps, slew [format %.3f $transition] ps" \
            "$edge: effective capacitance [lipole::dcalcflow::ceff_text $first] to the middle threshold, [lipole::dcalcflow::ceff_text $second] to the slew's second"
        dict for {instance pair} [dict get $result sinks] {
            lassign $pair sink_delay sink_slew
            lappend lines "$edge: sink $instance/[dict get $network receivers $instance pin] delay\
                [format %.3f $sink_delay] ps, slew [format %.3f $sink_slew] ps"
        }
    }
    return [join $lines \n]
}

proc lipole::dcalcflow::ceff_text {value} {
    lassign $value capacitance passes converged
    if {!$converged} { return "[format %.4f $capacitance] fF (a miss: not settled in $passes passes)" }
    return "[format %.4f $capacitance] fF"
}
