# Threshold and slowest-edge deck tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require lipole
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
helpers::isolate deck

set topology [lipole::kit::prepare INVx1_ASAP7_75t_R]
set arc {id A->Y pin A output Y when {} sense negative_unate pullup {A 0} pulldown {A 1}}
set stage {kind single gate A}
set target [lipole::deck::kit_target tt]

# Split a deck's text into lines
proc deck_lines {deck} {
    return [split [dict get $deck text] \n]
}

# Read the levels and times of the input ramp
proc ramp {deck} {
    if {![regexp -line {^vin in 0 pwl\(([^)]*)\)$} [dict get $deck text] -> points]} {
        error "deck [dict get $deck name] has no input ramp"
    }
    lassign $points t0 from begin held end to
    return [list [format %.2f $from] [format %.2f $held] [format %.2f $to] \
        [format %.0f [expr {($end - $begin) * 1e12}]]]
}

# Move a supply pin
test deck-1.1 {port_nodes moves VSS to the rail node} -body {
    lipole::deck::port_nodes $topology {A 1} Y {} {VSS rail}
} -result {rail vdd vdd out}

test deck-1.2 {port_nodes without rails ties VSS to ground} -body {
    lipole::deck::port_nodes $topology {A 1} Y
} -result {0 vdd vdd out}

# Threshold deck of the pull-down
test deck-2.1 {the pull-down deck reads the current at VSS through vrail} -body {
    set lines [deck_lines [lipole::deck::threshold $target $topology $arc pulldown]]
    list [string match "*current read at the VSS pin" [lindex $lines 0]] \
        [expr {"vrail rail 0 0" in $lines}] \
        [lsearch -inline $lines xdut*] \
        [llength [lsearch -all $lines "wrdata threshold.txt v(vdd) v(out) i(vrail)"]]
} -result {1 1 {xdut rail vdd vdd out INVx1_ASAP7_75t_R} 2}

# The selector holds the drain at 0.45 V up to 0.14 V and at the supply from 0.15 V.
test deck-2.2 {the pull-down deck holds the drain at the lower fit supply below 0.15 V} -body {
    set lines [deck_lines [lipole::deck::threshold $target $topology $arc pulldown]]
    list [lsearch -inline $lines bout*] [lsearch -all -inline $lines "dc vsup*"] \
        [expr {[lsearch $lines "alter vheld dc = 0"] > [lsearch $lines "dc vsup 0.05 0.14 0.01"]}]
} -result {{bout out 0 V = v(held) * (0.45) + (1 - v(held)) * (v(vdd))} {{dc vsup 0.05 0.14 0.01} {dc vsup 0.15 0.45 0.01}} 1}

test deck-2.3 {the pull-up deck reads the current at VDD and holds the drain from the supply} -body {
    set lines [deck_lines [lipole::deck::threshold $target $topology $arc pullup]]
    list [expr {"vrail vdd rail 0" in $lines}] [lsearch -inline $lines xdut*] \
        [lsearch -inline $lines bout*]
} -result {1 {xdut 0 rail 0 out INVx1_ASAP7_75t_R} {bout out 0 V = v(held) * (v(vdd)-0.45) + (1 - v(held)) * (0)}}

# Rows from 0.05 V to the lower fit supply in 10 mV steps
test deck-2.4 {the threshold output has 41 rows at tt, 34 at ss and 48 at ff} -body {
    lmap corner {tt ss ff} {
        set deck [lipole::deck::threshold [lipole::deck::kit_target $corner] $topology $arc pulldown]
        dict get $deck outputs threshold.txt
    }
} -result {41 34 48}

# Slowest-edge deck
# The input ramps over 320 ps / (0.9 - 0.1) = 400 ps.
test deck-3.1 {the falling edge ramps the input from 0 to the supply and probes v(in)} -body {
    set deck [lipole::deck::start $target $topology $arc $stage fall]
    set lines [deck_lines $deck]
    list [ramp $deck] [lsearch -inline $lines xdut*] [lsearch -inline $lines wrdata*] \
        [lsearch -inline $lines cload*] [dict get $deck outputs]
} -result {{0.00 0.00 0.70 400} {xdut 0 vdd in out INVx1_ASAP7_75t_R} {wrdata start.txt v(in) v(in) v(out)} {cload out 0 0.72e-15} {start.txt 1021}}

test deck-3.2 {the rising edge ramps the input from the supply to 0} -body {
    ramp [lipole::deck::start $target $topology $arc $stage rise]
} -result {0.70 0.70 0.00 400}

# Run the decks at tt
set decks [list [lipole::deck::threshold $target $topology $arc pulldown] \
    [lipole::deck::threshold $target $topology $arc pullup] \
    [lipole::deck::start $target $topology $arc $stage fall] \
    [lipole::deck::start $target $topology $arc $stage rise]]
puts "deck.test: running [llength $decks] threshold and slowest-edge decks of INVx1_ASAP7_75t_R at tt"
lassign [lipole::run::batch $decks [dict get $target runs]] down up fall rise

# Check the drain and the current of every point
proc held_as_planned {entry network} {
    set points [lipole::fit::read_threshold [file join $entry threshold.txt] $network]
    set wrong {}
    foreach point $points {
        lassign $point vg vd id
        set planned [expr {$vg < 0.15 - 1e-9 ? 0.45 : $vg}]
        if {abs($vd - $planned) > 1e-6 || $id <= 0.0} { lappend wrong $point }
    }
    return [list [llength $points] $wrong]
}

test deck-4.1 {the pull-down run gives 41 points with the drain held as planned} -body {
    held_as_planned $down pulldown
} -result {41 {}}

test deck-4.2 {the pull-up run gives 41 points with the drain held as planned} -body {
    held_as_planned $up pullup
} -result {41 {}}

test deck-4.3 {both edges swing within the transient and give a drive inside the supply} -body {
    lmap edge {fall rise} entry [list $fall $rise] {
        set rows [lipole::run::read_table [file join $entry start.txt]]
        set drive [lipole::proof::swing_drive $rows $edge 0.70 1]
        list [llength $rows] [expr {$drive > 0.0 && $drive < 0.70}]
    }
} -result {{1021 1} {1021 1}}

helpers::finish
