# Device threshold, slowest-edge and capacitance deck tests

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

# Take the one element of an INVx1 network at the arc's vector
proc network_element {network} {
    global topology arc
    set rail [expr {$network eq "pulldown" ? "VSS" : "VDD"}]
    set levels [dict merge [dict get $arc $network] {VDD 1 VSS 0}]
    set tree [lipole::stack::tree [lipole::stack::elements $topology $levels Y $rail] Y $rail]
    set element [lindex [lipole::stack::leaves $tree] 0]
    dict set element output Y
    return $element
}

# Build the threshold deck of a network's element at a corner
proc threshold_deck {network {corner tt}} {
    global topology arc
    return [lipole::deck::device [lipole::deck::kit_target $corner] $topology \
        [network_element $network] $network [dict get $arc $network] threshold \
        [lipole::proof::proof_supplies $corner]]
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

# Threshold family of the INVx1 elements
test deck-2.1 {the pull-down element's deck reads its current at its own meter} -body {
    set lines [deck_lines [threshold_deck pulldown]]
    list [string match "lipole device threshold family: * A:Y-VSS of the pulldown *" [lindex $lines 0]] \
        [expr {"vmeter mt 0 0" in $lines}] \
        [lsearch -inline $lines xdut*] \
        [llength [lsearch -all $lines "wrdata threshold.txt v(vdd) v(out) i(vmeter)"]]
} -result {1 1 {xdut 0 out vdd out mt INVx1_ASAP7_75t_R_device_A_Y_VSS} 2}

# The selector holds the drain at 0.45 V up to 0.14 V and at the supply from 0.15 V.
test deck-2.2 {the pull-down element's drain is held at the lower fit supply below 0.15 V through vheld} -body {
    set lines [deck_lines [threshold_deck pulldown]]
    set order [lmap line {"dc vsup 0.05 0.14 0.01" "alter vheld dc = 0" "dc vsup 0.15 0.45 0.01"} {
        lsearch -exact $lines $line
    }]
    list [expr {"vheld held 0 1" in $lines}] [lsearch -inline $lines bdrain*] \
        [lsearch -all -inline $lines "dc vsup*"] [expr {[lsort -integer $order] eq $order}]
} -result {1 {bdrain out 0 V = v(held)*0.45 + (1 - v(held))*v(vdd)} {{dc vsup 0.05 0.14 0.01} {dc vsup 0.15 0.45 0.01}} 1}

test deck-2.3 {the pull-up element's deck meters it at VDD and holds the drain from the supply} -body {
    set lines [deck_lines [threshold_deck pullup]]
    list [expr {"vmeter vdd mt 0" in $lines}] [lsearch -inline $lines xdut*] \
        [lsearch -inline $lines bdrain*]
} -result {1 {xdut out vdd 0 out mt INVx1_ASAP7_75t_R_device_A_Y_VDD} {bdrain out 0 V = v(vdd) - (v(held)*0.45 + (1 - v(held))*v(vdd))}}

# Rows from 0.05 V to the lower fit supply in 10 mV steps
test deck-2.4 {the threshold output has 41 rows at tt, 34 at ss and 48 at ff} -body {
    lmap corner {tt ss ff} {
        dict get [threshold_deck pulldown $corner] outputs threshold.txt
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

# Capacitance deck of NAND2x2 net 5, between B:Y-5 and A:5-VSS of the pull-down
set nand2 [lipole::kit::prepare NAND2x2_ASAP7_75t_L]
set nand2_arc {id A->Y/B pin A output Y when B sense negative_unate pullup {A 0 B 1} pulldown {A 1 B 1}}
set capacitance_deck [lipole::deck::capacitance $target $nand2 $nand2_arc pulldown 5]

test deck-4.1 {the capacitance deck injects a unit AC current and holds the output at half the supply} -body {
    set lines [deck_lines $capacitance_deck]
    list [expr {"iinject 0 node dc 0 ac 1" in $lines}] [expr {"vout out 0 0.35" in $lines}] \
        [lsearch -inline $lines xdut*] [dict get $capacitance_deck outputs]
} -result {1 1 {xdut 0 vdd vdd vdd out node NAND2x2_ASAP7_75t_L_gate_5} {capacitance.txt 1}}

# The first terminal of net 5 is NM0.s, whose node is N_M0_s.
test deck-4.2 {the capacitance deck's netlist exposes the net's first terminal as the last port} -body {
    set lines [deck_lines $capacitance_deck]
    set include [lsearch -inline -glob $lines "*NAND2x2_ASAP7_75t_L_gate_5.sp"]
    set netlist [split [lipole::read_file [lindex $include 1]] \n]
    set subckt [lsearch -inline -regexp $netlist {^\.subckt NAND2x2_ASAP7_75t_L_gate_5 }]
    list [lindex [dict get $nand2 terminals 5] 0] [regexp -all -inline {\S+} $subckt]
} -result {NM0.s {.subckt NAND2x2_ASAP7_75t_L_gate_5 VSS VDD B A Y N_M0_s}}

# Run the decks at tt
set decks [list [threshold_deck pulldown] [threshold_deck pullup] \
    [lipole::deck::start $target $topology $arc $stage fall] \
    [lipole::deck::start $target $topology $arc $stage rise] $capacitance_deck]
puts "deck.test: running [llength $decks] decks at tt, the threshold and slowest-edge decks of\
    INVx1_ASAP7_75t_R and the capacitance deck of NAND2x2_ASAP7_75t_L net 5"
lassign [lipole::run::batch $decks [dict get $target runs]] down up fall rise capacitance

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

test deck-5.1 {the pull-down run gives 41 points with the drain held as planned} -body {
    held_as_planned $down pulldown
} -result {41 {}}

test deck-5.2 {the pull-up run gives 41 points with the drain held as planned} -body {
    held_as_planned $up pullup
} -result {41 {}}

test deck-5.3 {both edges swing within the transient and give a drive inside the supply} -body {
    lmap edge {fall rise} entry [list $fall $rise] {
        set rows [lipole::run::read_table [file join $entry start.txt]]
        set drive [lipole::proof::swing_drive $rows $edge 0.70 1]
        list [llength $rows] [expr {$drive > 0.0 && $drive < 0.70}]
    }
} -result {{1021 1} {1021 1}}

# The drivers run at commit 0a22c88 gave 0.869 fF.
test deck-5.4 {NAND2x2_ASAP7_75t_L net 5 holds between 0.5 and 1.5 fF at tt} -body {
    set rows [lipole::run::read_table [file join $capacitance capacitance.txt]]
    set femtofarads [format %.3f [expr {[lindex $rows 0 end] * 1e15}]]
    expr {$femtofarads > 0.5 && $femtofarads < 1.5 ? "inside" : "$femtofarads fF"}
} -result inside

helpers::finish
