# Sign-off benches

namespace eval lipole::bench {}

proc lipole::bench::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        error "$name is not set; the bench runs under signoff"
    }
    return $::env($name)
}

# Topology of a cell from the netlist that signoff simulates.
proc lipole::bench::topology {netlist cell} {
    set blocks [lipole::kit::subcircuits [lipole::read_file $netlist]]
    if {![dict exists $blocks $cell]} { error "cell $cell: not found in $netlist" }
    return [dict merge [dict create cell $cell] \
        [lipole::kit::topology $cell [dict get $blocks $cell]]]
}

# Driver bench: every composed network of the corner proved again on
# signoff's netlist. Figures are printed for every cell, delivered or not.
proc lipole::bench::driver {cells} {
    set corner [environment SIGNOFF_CORNER]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set folder [environment SIGNOFF_DIR]
    set target [lipole::deck::signoff_target $corner $header $netlist [file join $folder runs]]

    # build the supply and near-threshold decks of every arc and network
    set decks {}
    set slots {}
    set models {}
    foreach cell $cells {
        set model [lipole::driver::load [lipole::driver::path $corner $cell fit]]
        dict set models $cell $model
        set topology [topology $netlist $cell]
        dict for {id record} [dict get $model arcs] {
            foreach network {pulldown pullup} {
                set arc [dict create id $id output [dict get $record output] \
                    $network [dict get $record $network vector]]
                lappend decks [lipole::deck::sweep $target $topology $arc $network supply \
                    [lipole::proof::proof_supplies $corner]]
                lappend decks [lipole::deck::sweep $target $topology $arc $network near-threshold \
                    [lipole::corner $corner near]]
                lappend slots [list $cell $id $network]
            }
        }
    }
    set entries [lipole::run::batch $decks [dict get $target runs]]

    # judge each composed network with the written device dipoles
    set figures {}
    foreach slot $slots {supply near} $entries {
        lassign $slot cell id network
        set model [dict get $models $cell]
        set curves [lipole::flow::curves [dict create supply $supply near $near] $network $corner]
        lassign [lipole::driver::network $model $id $network] tree devices
        set proof [lipole::proof::composed $tree $devices $corner $curves]
        dict lappend figures $cell [list [dict get $proof worst_pct] $id/$network]
        set near_worst [lipole::proof::worst [lmap {supply pct} [dict get $proof near_pct] {list $pct $supply}]]
        dict lappend near_figures $cell [list [lindex $near_worst 0] $id/$network]
    }
    set delivered {}
    foreach cell $cells {
        set worst [lindex [lipole::proof::worst [dict get $figures $cell]] 0]
        puts "worst_pct_$cell = $worst"
        puts "near_threshold_pct_$cell = [lindex [lipole::proof::worst [dict get $near_figures $cell]] 0]"
        if {[lipole::flow::delivered $cell $corner]} {
            set path [lipole::driver::path $corner $cell models]
            if {![file readable $path]} { error "delivered model $path is missing" }
            lappend delivered [list $worst $cell]
        }
    }
    if {![llength $delivered]} { error "no driver model is delivered at $corner" }
    puts "delivered_worst_pct = [lindex [lipole::proof::worst $delivered] 0]"
}

# Nets bench: lipole's figures of the corner's sample, as the delay stage
# wrote them, against ladder runs of signoff's netlist. Prints the worst
# share of each kind of item (the driving point's delay and slew, every
# sink's delay and slew), and that of the pi model's driving point on the
# pi-swap fault's net.
proc lipole::bench::nets {} {
    set corner [environment SIGNOFF_CORNER]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set folder [environment SIGNOFF_DIR]
    set target [lipole::deck::signoff_target $corner $header $netlist [file join $folder runs]]
    lassign [lipole::dcalcflow::plan $corner 0] names slews

    # lipole's figures and one ladder an item
    set ladders {}
    set slots {}
    foreach name $names {
        set path [lipole::dcalcflow::result_path $corner $name]
        if {![file readable $path]} { error "no delay result $path: run lipole delays at $corner first" }
        set result [lipole::read_file $path]
        foreach edge {fall rise} {
            foreach slew $slews {
                set item {}
                foreach candidate [dict get $result items] {
                    if {[dict get $candidate key] eq [list $edge $slew]} { set item $candidate }
                }
                if {$item eq {}} { error "$path holds no item at $edge and $slew ps" }
                lappend ladders [lipole::dcalcflow::ladder_item $result $item]
                lappend slots [list $name $edge $slew $item]
            }
        }
    }
    set reads [lipole::reference::ladders $target $ladders]

    # shares of every item
    set kinds {dp {} dp_slew {} far_delay {} far_slew {}}
    set errors {dp {} dp_slew {} far_delay {} far_slew {}}
    set fault {}
    foreach slot $slots read $reads {
        lassign $slot name edge slew item
        set reference [lipole::dcalcflow::reference_of $read]
        set label "$name $edge $slew ps"
        set expected [lindex [dict get $reference dp] 0]
        foreach kind {dp dp_slew} value [dict get $item dp] reference_value [dict get $reference dp] {
            dict lappend kinds $kind [list [lipole::dcalc::share $value $reference_value] $label]
            dict lappend errors $kind [expr {100.0 * ($value - $reference_value) / $reference_value}]
        }
        if {$name eq $lipole::dcalcflow::fault_net} {
            lappend fault [list [lipole::dcalc::share [lindex [dict get $item pi_dp] 0] $expected] $label]
        }
        dict for {instance pair} [dict get $item sinks] {
            foreach kind {far_delay far_slew} value $pair expected [dict get $reference sinks $instance] {
                dict lappend kinds $kind [list [lipole::dcalc::share $value $expected] "$label $instance"]
                dict lappend errors $kind [expr {100.0 * ($value - $expected) / $expected}]
            }
        }
    }
    foreach kind {dp dp_slew far_delay far_slew} {
        lassign [lipole::dcalc::worst [dict get $kinds $kind]] share label
        puts "${kind}_share = $share"
        set magnitudes [lmap value [dict get $errors $kind] {expr {abs($value)}}]
        puts "${kind}_worst_pct = [tcl::mathfunc::max {*}$magnitudes]"
        puts "${kind}_median_pct = [lipole::dcalc::median $magnitudes]"
        puts stderr "lipole: nets at $corner: worst $kind share $share at $label"
    }
    if {[llength $fault]} {
        lassign [lipole::dcalc::worst $fault] share label
        puts "pi_dp_share_$lipole::dcalcflow::fault_net = $share"
        puts stderr "lipole: nets at $corner: worst share of the pi model's driving point $share at $label"
    }
    puts "items = [llength $slots]"
}

# Tcl stage timing

namespace eval lipole::bench {
    variable time_units {fit compose arc tree}
    variable figure_share 1e-5
}

# One unit timed on the library of a tree: {seconds figures}.
proc lipole::bench::time_unit {libdir unit rounds} {
    set script [file join $lipole::root bin lipole-time-unit]
    set cases [file join $lipole::root tests cases time]
    if {[catch {exec [info nameofexecutable] $script $libdir $cases $unit $rounds 2>@1} output]} {
        error "unit $unit on $libdir failed: $output"
    }
    return [read_unit $output "unit $unit on $libdir"]
}

# Seconds and figures of a unit's output, which must hold those two lines
# and nothing else.
proc lipole::bench::read_unit {output label} {
    set seconds {}
    set figures {}
    foreach line [split [string trim $output] \n] {
        if {[regexp {^seconds (\S+)$} $line -> value] && [string is double -strict $value] && $value >= 0.0} {
            set seconds $value
        } elseif {[regexp {^figures (.+)$} $line -> value] && ![catch {llength [lindex $value 0]} count] && $count} {
            set figures [lindex $value 0]
            foreach figure $figures {
                if {![string is double -strict $figure]} { error "$label printed a figure that is no number: $figure" }
            }
        } else {
            error "$label printed a line that does not parse: $line"
        }
    }
    if {$seconds eq {} || $figures eq {}} { error "$label printed no [expr {$seconds eq {} ? "seconds" : "figures"}]" }
    return [list $seconds $figures]
}

# Largest change between two lists of figures, as a share of the larger
# magnitude of each pair.
proc lipole::bench::figure_change {before after} {
    if {[llength $before] != [llength $after]} {
        error "the trees gave [llength $before] and [llength $after] figures"
    }
    set largest 0.0
    foreach a $before b $after {
        set scale [expr {max(abs($a), abs($b))}]
        if {$scale == 0.0} continue
        set largest [expr {max($largest, abs($a - $b) / $scale)}]
    }
    return $largest
}

# Time every unit on this tree and, with against, on another tree's library
# in alternation, keeping each one's fastest of repeats, and print
# `UNIT_seconds = S`, with against also `UNIT_before_seconds`, `UNIT_ratio`
# and `UNIT_figure_change`. A figure that moves by more than figure_share
# between the trees fails the bench after every unit has printed.
proc lipole::bench::time_stages {{against {}} {repeats 3} {rounds 1}} {
    variable time_units
    variable figure_share
    set own [file join $lipole::root lib]
    set other {}
    if {$against ne {}} {
        set other [file join [file normalize $against] lib]
        if {![file readable [file join $other lipole lipole.tcl]]} { error "$against holds no lipole library" }
    }
    set moved {}
    foreach unit $time_units {
        set best {}
        set best_before {}
        for {set repeat 0} {$repeat < $repeats} {incr repeat} {
            if {$other ne {}} {
                lassign [time_unit $other $unit $rounds] seconds before
                if {$best_before eq {} || $seconds < $best_before} { set best_before $seconds }
            }
            lassign [time_unit $own $unit $rounds] seconds figures
            if {$best eq {} || $seconds < $best} { set best $seconds }
        }
        puts "${unit}_seconds = [format %.4f $best]"
        if {$other eq {}} continue
        set change [figure_change $before $figures]
        puts "${unit}_before_seconds = [format %.4f $best_before]"
        puts "${unit}_ratio = [format %.3f [expr {$best / $best_before}]]"
        puts "${unit}_figure_change = [format %.3g $change]"
        if {$change > $figure_share} { lappend moved "$unit ([format %.3g $change])" }
    }
    if {[llength $moved]} {
        error "figures moved by more than [format %g $figure_share] of their value between the trees: [join $moved {, }]"
    }
}

# Tables bench: every delay and slew of the corner's delivered library, at
# every point of each table's index and at the centre of every grid cell,
# against a transient of signoff's netlist into the lumped load; with
# LIPOLE_TABLE_POINTS set to sample, at the sample of lipole::tables::points
# alone. Prints the worst share, the worst and median error and the count
# of each kind.
proc lipole::bench::tables {} {
    set which every
    if {[info exists ::env(LIPOLE_TABLE_POINTS)] && $::env(LIPOLE_TABLE_POINTS) ne {}} {
        set which $::env(LIPOLE_TABLE_POINTS)
        if {$which ni {every sample}} { error "LIPOLE_TABLE_POINTS must be every or sample, not '$which'" }
    }
    set corner [environment SIGNOFF_CORNER]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set folder [environment SIGNOFF_DIR]
    set target [lipole::deck::signoff_target $corner $header $netlist [file join $folder runs]]
    set path [lipole::build_dir lib lipole_$corner.lib]
    if {![file readable $path]} { error "no library $path: run lipole liberty at $corner first" }
    set figures [lipole::tables::library_figures $target $path $which]
    puts stderr "lipole: tables at $corner: [expr {$which eq "every" ? "every point" : "the sample of points"}]"
    dict for {kind entry} [lipole::tables::summary $figures] {
        puts "${kind}_share = [dict get $entry share]"
        puts "${kind}_worst_pct = [dict get $entry worst_pct]"
        puts "${kind}_median_pct = [dict get $entry median_pct]"
        puts "${kind}_figures = [dict get $entry count]"
        puts stderr "lipole: tables at $corner: worst $kind share [dict get $entry share] at [dict get $entry label]"
    }
}
