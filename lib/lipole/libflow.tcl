# Liberty stage: tables of the timing model and the written library

namespace eval lipole::libflow {
    variable input_begin 20e-12

    # the arcs check's bound: 5% or 2 ps, whichever is larger
    variable bound_share 0.05
    variable bound_ps 2.0

    # a table point is added where linear interpolation from the grid misses
    # the model by more than half that bound, which leaves the other half to
    # the model, in at most this many rounds and up to this many index
    # values an axis
    variable refine_share 0.025
    variable refine_ps 1.0
    variable refine_rounds 2
    variable refine_points 13
}

# Cells of the Liberty at a corner: the plan's cells less those that
# signoff/pending leaves out of the corner's library.
proc lipole::libflow::cells {corner {keys -}} {
    if {$keys eq "-"} { set keys [lipole::flow::pending_keys] }
    set result {}
    foreach cell $lipole::cells {
        if {"lipole:liberty:$cell/$corner/present" ni $keys} { lappend result $cell }
    }
    return $result
}

# Key of an arc that signoff/pending can leave out of the library.
proc lipole::libflow::arc_key {cell corner id} {
    return "lipole-arc:$cell/$corner/$id"
}

proc lipole::libflow::job_path {corner cell name kind} {
    return [lipole::build_dir liberty $corner $cell [lipole::deck::safe $name]-$kind.txt]
}

# Arcs of a model grouped by input pin and output, in the model's order:
# {pin output} -> list of arc ids.
proc lipole::libflow::pairs {model} {
    set result {}
    dict for {id record} [dict get $model arcs] {
        dict lappend result [list [dict get $record pin] [dict get $record output]] $id
    }
    return $result
}

# Liberty of every corner: the electrical decks of every arc, the tables of
# every pin and output on the worker pool, then one library a corner of the
# given cells that the corner's library holds.
proc lipole::libflow::liberty {corners {chosen -}} {
    if {$chosen eq "-"} { set chosen $lipole::cells }
    foreach cell $chosen {
        if {$cell ni $lipole::cells} { error "$cell is not a cell of the plan" }
    }
    foreach corner $corners {
        set start [clock milliseconds]
        set target [lipole::deck::kit_target $corner]
        set cells [lmap cell [cells $corner] {expr {$cell in $chosen ? $cell : [continue]}}]
        if {![llength $cells]} { error "no cell is left in the Liberty of $corner" }
        file delete -force [lipole::build_dir liberty $corner]

        # read each cell's own header; the library takes the first, and the
        # others must agree with it in units and thresholds
        set headers {}
        foreach cell $cells {
            dict set headers $cell [lipole::liberty::header $cell $corner]
        }
        set header [dict get $headers [lindex $cells 0]]
        foreach cell $cells {
            foreach part {units thresholds} {
                if {[dict get $headers $cell $part] ne [dict get $header $part]} {
                    error "$cell at $corner: the kit's $part differ from those of [lindex $cells 0]"
                }
            }
        }

        # build the electrical decks of every arc and run them together
        set decks {}
        set slots {}
        set models {}
        set topologies {}
        foreach cell $cells {
            set template [dict get $headers $cell template]
            set slews [lmap value [dict get $template index_1] {expr {$value * 1e-12}}]
            set loads [lmap value [dict get $template index_2] {expr {$value * 1e-15}}]
            set path [lipole::driver::path $corner $cell models]
            if {![file readable $path]} { error "$cell at $corner: no delivered driver model $path" }
            set model [lipole::driver::load $path]
            dict set models $cell $model
            set topology [lipole::kit::prepare $cell]
            dict set topologies $cell $topology
            dict for {id record} [dict get $model arcs] {
                set arc [arc_of $record $id]
                lappend slots [list $cell $id outcap]
                lappend decks [lipole::deck::outcap $target $topology $arc [dict get $record stage] \
                    [joints $record]]
                if {[dict get $record stage kind] eq "two-stage"} {
                    foreach slew $slews {
                        lappend slots [list $cell $id gateramp $slew]
                        lappend decks [lipole::deck::gateramp $target $topology $arc \
                            [dict get $record stage] $slew $loads]
                    }
                }
            }
            lappend slots [list $cell leakage]
            lappend decks [lipole::deck::leakage $target $topology]
        }
        lipole::flow::log "running [llength $decks] electrical decks of [llength $cells] cells at $corner"
        set entries {}
        foreach slot $slots entry [lipole::run::batch $decks] { dict set entries {*}$slot $entry }

        # write a job for each input pin and output of a cell, with all its
        # side states, and integrate them on the pool
        set jobs_run {}
        foreach cell $cells {
            set model [dict get $models $cell]
            set slews [lmap value [dict get $headers $cell template index_1] {expr {$value * 1e-12}}]
            set loads [lmap value [dict get $headers $cell template index_2] {expr {$value * 1e-15}}]
            dict for {pair ids} [pairs $model] {
                set states {}
                foreach id $ids {
                    set record [dict get $model arcs $id]
                    set outcap [lipole::electrical::read_outcap \
                        [file join [dict get $entries $cell $id outcap] outcap.txt] "outcap of $cell $id" \
                        [joints $record]]
                    set ramps {}
                    if {[dict exists $entries $cell $id gateramp]} {
                        foreach slew $slews {
                            dict set ramps $slew [lipole::electrical::read_gateramp \
                                [file join [dict get $entries $cell $id gateramp $slew] gateramp.txt] \
                                "gateramp of $cell $id at slew $slew" $loads]
                        }
                    }
                    dict set states $id [dict create record $record outcap $outcap ramps $ramps]
                }
                set name [join $pair ->]
                set job [job_path $corner $cell $name job]
                set out [job_path $corner $cell $name tables]
                lipole::write_file $job [dict create corner $corner header [dict get $headers $cell] \
                    states $states]
                lappend jobs_run [dict create name "timing-arc $corner $cell $name" kind timing-arc \
                    args [list $job] out $out]
            }
        }
        lipole::flow::log "integrating the tables of [llength $jobs_run] pins at $corner on [lipole::run::jobs] workers"
        set electrical [clock milliseconds]
        set counts [lipole::jobs::run $jobs_run]
        set integrated [clock milliseconds]
        lipole::flow::log "integrated [dict get $counts computed] pins and found [dict get $counts found]\
            in [lipole::flow::seconds $electrical] s"

        # gather each cell and write the library
        set keys [lipole::flow::pending_keys]
        set groups {}
        foreach cell $cells {
            set model [dict get $models $cell]
            set leakage [lipole::liberty::read_leakage \
                [file join [dict get $entries $cell leakage] leakage.txt] \
                [lipole::logic::vectors [dict get $model inputs]] [lipole::corner $corner supply]]
            lappend groups [cell_dict $corner $cell $model [dict get $topologies $cell] $leakage $keys]
        }
        set path [lipole::build_dir lib lipole_$corner.lib]
        lipole::liberty::write $path $corner $header $groups "lipole liberty (lib/lipole/libflow.tcl)"
        lipole::flow::log "wrote $path with [llength $cells] cells in [lipole::flow::seconds $start] s"

        # a library of one cell, as the committed sample
        foreach cell $cells group $groups {
            if {$corner eq "tt" && $cell eq "NAND2x2_ASAP7_75t_L"} {
                lipole::liberty::write [lipole::build_dir lib sample_tt_NAND2x2.lib] $corner \
                    [dict get $headers $cell] [list $group] \
                    "lipole liberty (lib/lipole/libflow.tcl), NAND2x2_ASAP7_75t_L alone"
            }
        }

        # keep the stage's time and its count of integrations for the report
        set points 0
        set grid 0
        foreach cell $cells {
            dict for {pair ids} [pairs [dict get $models $cell]] {
                set tables [lipole::read_file [job_path $corner $cell [join $pair ->] tables]]
                incr points [dict get $tables points]
                set template [dict get $headers $cell template]
                incr grid [expr {2 * [llength $ids] * [llength [dict get $template index_1]] \
                    * [llength [dict get $template index_2]]}]
            }
        }
        lipole::write_file [lipole::build_dir lib lipole_$corner.time] [dict create \
            seconds [lipole::flow::seconds $start] integration_seconds [format %.1f \
            [expr {($integrated - $electrical) / 1000.0}]] workers [lipole::run::jobs] \
            cells [llength $cells] points $points added [expr {$points - $grid}]]
    }
}

# Arc of a model record in the form the deck builders take.
proc lipole::libflow::arc_of {record id} {
    return [dict create id $id pin [dict get $record pin] output [dict get $record output] \
        when [dict get $record when] sense [dict get $record sense] \
        pulldown [dict get $record pulldown vector] pullup [dict get $record pullup vector]]
}

# Internal nodes of both networks of an arc.
proc lipole::libflow::joints {record} {
    set nets {}
    foreach network {pulldown pullup} {
        foreach net [dict keys [dict get $record $network capacitances_fF]] {
            if {$net ni $nets} { lappend nets $net }
        }
    }
    return $nets
}

# Linear interpolation of a table between grid points, as a Liberty reader
# does: bilinear in the cell of index_1 x index_2 that holds (x, y). A point
# outside the index is an error, since the tables are only read inside,
# unless extend is set, which reads it on the edge cell's extension.
proc lipole::libflow::interpolate {index_1 index_2 rows x y {extend 0}} {
    set choose [expr {$extend ? "edge_interval" : "interval"}]
    set i [$choose $index_1 $x]
    set j [$choose $index_2 $y]
    set x0 [lindex $index_1 $i]
    set x1 [lindex $index_1 [expr {$i + 1}]]
    set y0 [lindex $index_2 $j]
    set y1 [lindex $index_2 [expr {$j + 1}]]
    set u [expr {($x - $x0) / double($x1 - $x0)}]
    set v [expr {($y - $y0) / double($y1 - $y0)}]
    set row0 [lindex $rows $i]
    set row1 [lindex $rows [expr {$i + 1}]]
    return [expr {(1.0 - $u) * (1.0 - $v) * [lindex $row0 $j] + (1.0 - $u) * $v * [lindex $row0 [expr {$j + 1}]] \
        + $u * (1.0 - $v) * [lindex $row1 $j] + $u * $v * [lindex $row1 [expr {$j + 1}]]}]
}

# Interval of an ascending index that holds a value: the first of its two
# ends, the last interval for the last value.
proc lipole::libflow::interval {index value} {
    set last [expr {[llength $index] - 1}]
    if {$last < 1} { error "an index needs two values, not [llength $index]" }
    if {$value < [lindex $index 0] || $value > [lindex $index end]} {
        error "[lipole::fmt $value] is outside the index [lindex $index 0] to [lindex $index end]"
    }
    for {set i 0} {$i < $last - 1} {incr i} {
        if {$value < [lindex $index [expr {$i + 1}]]} break
    }
    return $i
}

# Interval of an ascending index for a value, the first or the last
# interval for a value beyond the index's ends.
proc lipole::libflow::edge_interval {index value} {
    set last [expr {[llength $index] - 1}]
    if {$last < 1} { error "an index needs two values, not [llength $index]" }
    if {$value <= [lindex $index 0]} { return 0 }
    if {$value >= [lindex $index end]} { return [expr {$last - 1}] }
    return [interval $index $value]
}

# The first arc of a model from pin whose pull-down vector holds the
# levels of side, and, when output is given, to that output; empty if none.
proc lipole::libflow::matching_arc {model pin side {output {}}} {
    dict for {id record} [dict get $model arcs] {
        if {[dict get $record pin] ne $pin} continue
        if {$output ne {} && [dict get $record output] ne $output} continue
        set vector [dict get $record pulldown vector]
        set same 1
        dict for {input level} $side {
            if {![dict exists $vector $input] || [dict get $vector $input] != $level} { set same 0 }
        }
        if {$same} { return $id }
    }
    return {}
}

# Table of the slowest side state: at each entry the greatest value over
# the states' tables of one kind, which share one index.
proc lipole::libflow::slowest {tables} {
    if {![llength $tables]} { error "no side state to take the slowest of" }
    set result [lindex $tables 0]
    foreach table [lrange $tables 1 end] {
        if {[llength $table] != [llength $result]} { error "the side states' tables differ in size" }
        set rows {}
        foreach row $result other $table {
            if {[llength $row] != [llength $other]} { error "the side states' tables differ in size" }
            lappend rows [lmap a $row b $other {expr {max($a, $b)}}]
        }
        set result $rows
    }
    return $result
}

# Ascending union of two indexes.
proc lipole::libflow::merge {index added} {
    return [lsort -real -unique [concat $index $added]]
}

# Midpoints of the intervals of an index where interpolation misses, given
# a list of interval numbers.
proc lipole::libflow::midpoints {index intervals} {
    set result {}
    foreach i [lsort -integer -unique $intervals] {
        lappend result [expr {0.5 * ([lindex $index $i] + [lindex $index [expr {$i + 1}]])}]
    }
    return $result
}

# Whether a value lies further from its reference than share of the
# reference or floor, whichever is larger.
proc lipole::libflow::beyond {value reference share floor} {
    return [expr {abs($value - $reference) > max($share * abs($reference), $floor)}]
}

# Whether a value read between grid points misses the model's own value.
proc lipole::libflow::misses {interpolated value} {
    variable refine_share
    variable refine_ps
    return [beyond $interpolated $value $refine_share $refine_ps]
}

# Context of the timing model for side states given as id -> {record
# outcap ramps ?gatecap?}: each state's circuit at both edges, with the mean
# of the output and coupling capacitances at the pull-down and pull-up
# vectors, settled at the edge's first vector. A two-stage arc with its gate
# net's capacitances (gatecap) is integrated stage by stage; without them it
# is driven by its internal net's measured waveforms (ramps).
proc lipole::libflow::context {corner states thresholds} {
    set supply [lipole::corner $corner supply]
    set mean [list apply {{pair} {expr {0.5 * ([dict get $pair pulldown] + [dict get $pair pullup])}}}]
    set context [dict create states $states thresholds $thresholds]
    dict for {id state} $states {
        set outcap [dict get $state outcap]
        set couplings {}
        dict for {net pair} [dict get $outcap joints_fF] {
            foreach network {pulldown pullup} { dict set couplings $network:$net [{*}$mean $pair] }
        }
        set first_fF {}
        if {[dict exists $state gatecap] && [dict size [dict get $state gatecap]]} {
            set gatecap [dict get $state gatecap]
            set first_fF [dict create gate [{*}$mean [dict get $gatecap gate_fF]] \
                input [{*}$mean [dict get $gatecap input_fF]]]
        }
        foreach edge {fall rise} {
            set circuit [lipole::timing::circuit [dict get $state record] $edge $supply \
                [{*}$mean [dict get $outcap output_fF]] [{*}$mean [dict get $outcap coupling_fF]] $couplings \
                $first_fF]
            dict set context circuits $id $edge $circuit
            dict set context settled $id $edge [lipole::timing::settle $circuit]
        }
    }
    return $context
}

# Delay and slew of one side state and edge at one input slew and load,
# both in ps and fF as the header gives them: the worker's integration.
# With levels (shares of the output's swing), a third value lists the times
# in s, from the input's 50% point, at which the output passes each.
proc lipole::libflow::point {context id edge slew_ps load_fF {levels {}}} {
    set circuit [dict get $context circuits $id $edge]
    set settled [dict get $context settled $id $edge]
    lassign [stage_wave $context $id $edge $slew_ps $load_fF] input_mid wave
    lassign [lipole::timing::integrate $circuit [expr {$load_fF * 1e-15}] $input_mid $wave \
        [output_shares $context] $settled $levels] delay transition times
    set derate [dict get $context thresholds slew_derate_from_library]
    set result [list [expr {$delay * 1e12}] [expr {$transition * 1e12 * $derate}]]
    if {[llength $levels]} { lappend result [lmap time $times {expr {$time - $input_mid}}] }
    return $result
}

# Output's thresholds as shares of the supply: {output slew_lower slew_upper}.
proc lipole::libflow::output_shares {context} {
    set thresholds [dict get $context thresholds]
    return [list [expr {[dict get $thresholds output_threshold_pct_rise] / 100.0}] \
        [expr {[dict get $thresholds slew_lower_threshold_pct_rise] / 100.0}] \
        [expr {[dict get $thresholds slew_upper_threshold_pct_rise] / 100.0}]]
}

# Gate waveform of one side state's stage on one edge at an input slew and
# load: the input itself as a straight ramp, or the internal net's own
# waveform, as measured, from the input's 50% point. Returns {input_mid
# wave}, the input's 50% point in s and the wave as timing::gate_at takes it.
proc lipole::libflow::stage_wave {context id edge slew_ps load_fF} {
    variable input_begin
    set state [dict get $context states $id]
    set thresholds [dict get $context thresholds]
    set share_low [expr {[dict get $thresholds slew_lower_threshold_pct_rise] / 100.0}]
    set share_high [expr {[dict get $thresholds slew_upper_threshold_pct_rise] / 100.0}]
    set input_share [expr {[dict get $thresholds input_threshold_pct_rise] / 100.0}]
    set derate [dict get $thresholds slew_derate_from_library]
    set slew [expr {$slew_ps * 1e-12 / $derate}]
    set ramp [expr {$slew / ($share_high - $share_low)}]
    set input_mid [expr {$input_begin + $input_share * $ramp}]
    if {![dict size [dict get $state ramps]]} {
        return [list $input_mid [lipole::timing::ramp_wave $input_begin $ramp]]
    }
    set times [wave_times [dict get $state ramps] [expr {$slew_ps * 1e-12}] \
        [expr {$load_fF * 1e-15}] $edge]
    set wave [wave_of $times $lipole::electrical::levels]
    set early [lindex $wave 0 0]
    if {$input_mid + $early < 0.0} { set input_mid [expr {-$early}] }
    set wave [lmap point $wave {list [expr {$input_mid + [lindex $point 0]}] [lindex $point 1]}]
    return [list $input_mid $wave]
}

# Times at which the internal net passes each level, from the input's 50%
# point, at an input slew and a load: measured on the template's grid and
# linear between its points in both (a point that refinement adds falls
# between); an axis of one value is taken as it is.
proc lipole::libflow::wave_times {ramps slew load edge} {
    set slews [lsort -real [dict keys $ramps]]
    set loads [lsort -real [dict keys [dict get $ramps [lindex $slews 0]]]]
    lassign [axis_weights $slews $slew] s0 s1 u
    lassign [axis_weights $loads $load] l0 l1 v
    set result {}
    foreach a [dict get $ramps $s0 $l0 $edge] b [dict get $ramps $s0 $l1 $edge] \
            c [dict get $ramps $s1 $l0 $edge] d [dict get $ramps $s1 $l1 $edge] {
        lappend result [expr {(1.0 - $u) * ((1.0 - $v) * $a + $v * $b) + $u * ((1.0 - $v) * $c + $v * $d)}]
    }
    return $result
}

# The two keys around a value on a sorted axis of keys and the share of
# the way from the first to the second; a key that matches within 1e-6 of
# its value, or an axis of one key, gives that key alone.
proc lipole::libflow::axis_weights {keys value} {
    foreach key $keys {
        if {abs($key - $value) <= 1e-6 * abs($value)} { return [list $key $key 0.0] }
    }
    if {[llength $keys] == 1} {
        error "[lipole::fmt $value] is not the one measured value [lindex $keys 0]"
    }
    set i [interval $keys $value]
    set k0 [lindex $keys $i]
    set k1 [lindex $keys [expr {$i + 1}]]
    return [list $k0 $k1 [expr {($value - $k0) / ($k1 - $k0)}]]
}

# Gate waveform from the times at which the net passes each level: the
# measured points, with its first and last segments carried on to the
# rails.
proc lipole::libflow::wave_of {times levels} {
    if {[llength $times] != [llength $levels] || [llength $levels] < 2} {
        error "a gate waveform needs a time for each of two levels or more"
    }
    set wave {}
    foreach time $times level $levels { lappend wave [list $time $level] }
    lassign [lindex $wave 0] t0 l0
    lassign [lindex $wave 1] t1 l1
    if {$t1 <= $t0} { error "the gate net passes [lipole::fmt $l1] of its swing before [lipole::fmt $l0]" }
    set start [expr {$t0 - ($t1 - $t0) * $l0 / ($l1 - $l0)}]
    lassign [lindex $wave end-1] t0 l0
    lassign [lindex $wave end] t1 l1
    if {$t1 <= $t0} { error "the gate net passes [lipole::fmt $l1] of its swing before [lipole::fmt $l0]" }
    set stop [expr {$t1 + ($t1 - $t0) * (1.0 - $l1) / ($l1 - $l0)}]
    return [concat [list [list $start 0.0]] $wave [list [list $stop 1.0]]]
}

# Tables of one input pin and output, every side state and both edges, over
# the header's template and the points that refinement adds: the worker's
# part. Writes {index_1 ... index_2 ... states {ID {fall {delay slew} rise ...}}}.
proc lipole::libflow::timing_arc {path out} {
    variable refine_rounds
    variable refine_points
    set job [lipole::read_file $path]
    set corner [dict get $job corner]
    set header [dict get $job header]
    set context [context $corner [dict get $job states] [dict get $header thresholds]]
    set index_1 [dict get $header template index_1]
    set index_2 [dict get $header template index_2]
    set values {}
    set counted 0

    # fill the grid, then add the midpoints of the intervals where a centre
    # between grid points misses the model, of a side state or of the
    # slowest of them, by count of rounds and points
    for {set round 0} {1} {incr round} {
        foreach id [dict keys [dict get $job states]] {
            foreach edge {fall rise} {
                foreach x $index_1 {
                    foreach y $index_2 {
                        if {![dict exists $values $id $edge $x $y]} {
                            dict set values $id $edge $x $y [point $context $id $edge $x $y]
                            incr counted
                        }
                    }
                }
            }
        }
        if {$round >= $refine_rounds} break
        set add_1 {}
        set add_2 {}
        set ids [dict keys [dict get $job states]]
        foreach edge {fall rise} {
            set slowest {}
            set centres {}
            foreach id $ids {
                set tables [tables_of $values $id $edge $index_1 $index_2]
                foreach kind {delay slew} { dict lappend slowest $kind [dict get $tables $kind] }
                for {set i 0} {$i < [llength $index_1] - 1} {incr i} {
                    for {set j 0} {$j < [llength $index_2] - 1} {incr j} {
                        set x [expr {0.5 * ([lindex $index_1 $i] + [lindex $index_1 [expr {$i + 1}]])}]
                        set y [expr {0.5 * ([lindex $index_2 $j] + [lindex $index_2 [expr {$j + 1}]])}]
                        set model [point $context $id $edge $x $y]
                        incr counted
                        dict lappend centres $i,$j $model
                        foreach kind {delay slew} value $model {
                            set read [interpolate $index_1 $index_2 [dict get $tables $kind] $x $y]
                            if {[misses $read $value]} {
                                lappend add_1 $i
                                lappend add_2 $j
                            }
                        }
                    }
                }
            }

            # the group without when reads the greatest of the states at
            # each entry, which bends where the slowest state changes
            if {[llength $ids] < 2} continue
            foreach kind {delay slew} position {0 1} {
                set table [slowest [dict get $slowest $kind]]
                dict for {cell models} $centres {
                    lassign [split $cell ,] i j
                    set x [expr {0.5 * ([lindex $index_1 $i] + [lindex $index_1 [expr {$i + 1}]])}]
                    set y [expr {0.5 * ([lindex $index_2 $j] + [lindex $index_2 [expr {$j + 1}]])}]
                    set value [tcl::mathfunc::max {*}[lmap model $models {lindex $model $position}]]
                    if {[misses [interpolate $index_1 $index_2 $table $x $y] $value]} {
                        lappend add_1 $i
                        lappend add_2 $j
                    }
                }
            }
        }
        set next_1 [merge $index_1 [midpoints $index_1 $add_1]]
        set next_2 [merge $index_2 [midpoints $index_2 $add_2]]
        if {[llength $next_1] > $refine_points || [llength $next_2] > $refine_points} {
            lipole::flow::log "[file tail $path]: interpolation still misses the model at\
                [llength $add_1] centres, and more points would pass $refine_points an axis"
            break
        }
        if {$next_1 eq $index_1 && $next_2 eq $index_2} break
        set index_1 $next_1
        set index_2 $next_2
    }
    set result [dict create index_1 $index_1 index_2 $index_2 points $counted]
    foreach id [dict keys [dict get $job states]] {
        foreach edge {fall rise} {
            dict set result states $id $edge [tables_of $values $id $edge $index_1 $index_2]
        }
    }
    lipole::write_file $out $result
}

# Delay and slew tables of one side state and edge from the computed points.
proc lipole::libflow::tables_of {values id edge index_1 index_2} {
    set delays {}
    set slews {}
    foreach x $index_1 {
        set delay_row {}
        set slew_row {}
        foreach y $index_2 {
            lassign [dict get $values $id $edge $x $y] delay slew
            lappend delay_row $delay
            lappend slew_row $slew
        }
        lappend delays $delay_row
        lappend slews $slew_row
    }
    return [dict create delay $delays slew $slews]
}

# Cell group of the library from the model, the logic and the tables.
proc lipole::libflow::cell_dict {corner cell model topology leakage keys} {
    set truth [dict get $model truth]
    set caps [lipole::pins::capacitances [list $cell] $corner]
    set pins {}
    foreach pin [dict get $model inputs] {
        set cap [dict get $caps $cell $pin]
        dict set pins $pin [dict create direction input \
            capacitance [expr {0.5 * ([dict get $cap rise] + [dict get $cap fall])}] \
            rise_capacitance [dict get $cap rise] fall_capacitance [dict get $cap fall]]
    }
    foreach output [dict get $model outputs] {
        dict set pins $output [dict create direction output \
            function [lipole::liberty::function $topology $truth $output]]
    }
    set timing [timing_groups $corner $cell $model $keys]
    set groups [lipole::liberty::leakage_groups $leakage]
    return [dict create name $cell area [lipole::liberty::area $cell] \
        cell_leakage_power [dict get $groups cell_leakage_power] leakage [dict get $groups leakage] \
        pins $pins timing $timing]
}

# Timing groups of a cell: each side state's group with its when, then for
# each input pin and output with more than one state a group without when
# that takes the slowest state, unless an arc of that pin, or that group
# itself by the key of PIN->OUTPUT, is left out in signoff/pending.
proc lipole::libflow::timing_groups {corner cell model keys} {
    set timing {}
    dict for {pair ids} [pairs $model] {
        lassign $pair pin output
        set path [job_path $corner $cell [join $pair ->] tables]
        set tables [lipole::read_file $path]
        if {[catch {
            foreach key {index_1 index_2 states} { dict get $tables $key }
            foreach id $ids { dict get $tables states $id }
        } message]} {
            error "$cell at $corner: the tables in $path cannot be read: $message"
        }
        set shape [dict create output $output related_pin $pin \
            index_1 [dict get $tables index_1] index_2 [dict get $tables index_2]]
        set senses {}
        set complete [expr {[arc_key $cell $corner [join $pair ->]] ni $keys}]
        set chosen {}
        foreach id $ids {
            set record [dict get $model arcs $id]
            lappend senses [dict get $record sense]
            if {[arc_key $cell $corner $id] in $keys} {
                set complete 0
                continue
            }
            set arc [dict merge $shape [dict create timing_sense [dict get $record sense] \
                when [dict get $record when] sdf_cond [lipole::liberty::sdf_cond [dict get $record when]]]]
            set state [dict get $tables states $id]
            foreach {table edge kind} {cell_fall fall delay fall_transition fall slew
                cell_rise rise delay rise_transition rise slew} {
                dict set arc $table [dict get $state $edge $kind]
                dict lappend chosen $table [dict get $state $edge $kind]
            }
            lappend timing $arc
        }
        if {$complete && [llength $ids] > 1} {
            set senses [lsort -unique $senses]
            set arc [dict merge $shape [dict create \
                timing_sense [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]]]
            dict for {table list} $chosen { dict set arc $table [slowest $list] }
            lappend timing $arc
        }
    }
    return $timing
}
