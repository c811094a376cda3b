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
