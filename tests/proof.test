# Worst pick tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require lipole
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
helpers::isolate proof

# The values are chosen so that string order and numeric order disagree.
test proof-1.1 {worst picks the greatest value in rising order} -body {
    lipole::proof::worst {{2.75 {0.45 0.1000}} {9.50 {0.55 0.2000}} {10.25 {0.80 0.8000}}}
} -result {10.25 {0.80 0.8000}}

test proof-1.2 {worst picks the greatest value in falling order} -body {
    lipole::proof::worst {{10.25 {0.80 0.8000}} {9.50 {0.55 0.2000}} {2.75 {0.45 0.1000}}}
} -result {10.25 {0.80 0.8000}}

test proof-1.3 {a tie keeps the first} -body {
    lipole::proof::worst {{1.0 early} {3.5 first} {2.0 middle} {3.5 second}}
} -result {3.5 first}

test proof-1.4 {an empty list fails} -body {
    lipole::proof::worst {}
} -returnCodes error -result {no values to pick the worst from}

test proof-1.5 {a value that is not a number fails} -body {
    lipole::proof::worst {{1.0 a} {high b}}
} -returnCodes error -result {'high' is not a number}

# Pick the unseen points
test proof-2.1 {the upper fit supply keeps its odd points for the proof} -body {
    set indices [lipole::proof::unseen tt 0.70]
    list [llength $indices] [lindex $indices 0] [lindex $indices end]
} -result {50 1 99}

test proof-2.2 {the lower fit supply keeps its odd points for the proof} -body {
    set indices [lipole::proof::unseen tt 0.45]
    list [llength $indices] [lindex $indices 0] [lindex $indices end]
} -result {50 1 99}

# The threshold family holds Vd = Vg at every supply from 0.15 V to 0.45 V.
test proof-2.3 {a near-threshold supply inside the threshold family drops its last point} -body {
    set indices [lipole::proof::unseen tt 0.40]
    list [llength $indices] [lindex $indices end]
} -result {100 99}

test proof-2.4 {a validation supply above the lower fit supply keeps every point} -body {
    llength [lipole::proof::unseen tt 0.50]
} -result 101

# Below 0.15 V the threshold family holds the drain at 0.45 V, not at the gate.
test proof-2.5 {a supply below the hold level keeps every point} -body {
    llength [lipole::proof::unseen tt 0.10]
} -result 101

# Build transient rows {time input gate output} every 2 ps, with the gate
# ramped over 50 ps and the output ramped over 50 ps from a delay
proc ramp_rows {gate_from gate_to out_from out_to delay} {
    set rows {}
    for {set picoseconds 0} {$picoseconds <= 100} {incr picoseconds 2} {
        set share [expr {min($picoseconds / 50.0, 1.0)}]
        set gate [expr {$gate_from + ($gate_to - $gate_from) * $share}]
        set late [expr {min(max(($picoseconds - $delay) / 50.0, 0.0), 1.0)}]
        set output [expr {$out_from + ($out_to - $out_from) * $late}]
        lappend rows [list [expr {$picoseconds * 1e-12}] $gate $gate $output]
    }
    return $rows
}

# Set the gate of the row at a time
proc set_gate {rows picoseconds gate} {
    set index [expr {$picoseconds / 2}]
    lset rows $index 2 $gate
    return $rows
}

# Falling output of an inverting stage at 0.70 V, output delayed 30 ps:
#   the output falls 0.014 V/ps and passes 0.63 V (90%) at 35 ps, between
#   the rows at 34 ps (0.644 V) and 36 ps (0.616 V)
#   the gate (the pull-down's drive) is 0.476 V and 0.504 V there, 0.490 V at 35 ps
#   the drive only rises after that, so 0.490 V is the lowest
test proof-3.1 {a falling edge gives the drive at its 90% crossing} -body {
    lipole::proof::swing_drive [ramp_rows 0.0 0.70 0.70 0.0 30] fall 0.70 1
} -result 0.4900

# Rising output of an inverting stage at 0.70 V, output delayed 20 ps:
#   the output passes 0.07 V (10%) at 25 ps, between the rows at 24 ps and 26 ps
#   the gate has fallen to 0.70 (1 - 25/50) = 0.35 V by then
#   the pull-up's drive is the supply less the gate, 0.70 - 0.35 = 0.35 V, and only rises after that
test proof-3.2 {a rising edge gives the pull-up drive at its 10% crossing} -body {
    lipole::proof::swing_drive [ramp_rows 0.70 0.0 0.0 0.70 20] rise 0.70 1
} -result 0.3500

# A following stage drives its pull-down with the supply less the gate
test proof-3.3 {a following stage with the gate mirrored gives the same falling drive} -body {
    lipole::proof::swing_drive [ramp_rows 0.70 0.0 0.70 0.0 30] fall 0.70 0
} -result 0.4900

# Hold the gate at 0.60 V and dip it inside the 36 to 76 ps window, and far
# below outside it (10 and 90 ps), where it must not count
proc dipped {early late} {
    set rows [ramp_rows 0.60 0.60 0.70 0.0 30]
    foreach {picoseconds gate} [list 10 0.10 44 $early 68 $late 90 0.10] {
        set rows [set_gate $rows $picoseconds $gate]
    }
    return $rows
}

test proof-3.4 {the deeper dip is picked with the minimum early or late in the window} -body {
    list [lipole::proof::swing_drive [dipped 0.40 0.50] fall 0.70 1] \
        [lipole::proof::swing_drive [dipped 0.50 0.40] fall 0.70 1]
} -result {0.4000 0.4000}

# The output stops at 0.30 V, short of 0.07 V
test proof-3.5 {an output that stops short of its swing fails} -body {
    lipole::proof::swing_drive [ramp_rows 0.0 0.70 0.70 0.30 30] fall 0.70 1
} -returnCodes error -result {the output does not swing from 0.630 V to 0.070 V}

# An output that sits at 0 V from the first row has not swung at all
test proof-3.6 {an output already at 0 V before a falling edge fails} -body {
    lipole::proof::swing_drive [ramp_rows 0.0 0.70 0.0 0.0 30] fall 0.70 1
} -returnCodes error -result {the output starts at 0.000 V, already past 0.630 V}

# Garble one row inside the window at 50 ps
proc garbled {column text} {
    set rows [ramp_rows 0.0 0.70 0.70 0.0 30]
    lset rows 25 $column $text
    return $rows
}

test proof-3.7 {a garbled output level fails} -body {
    catch {lipole::proof::swing_drive [garbled 3 0.3O0] fall 0.70 1}
} -result 1

test proof-3.8 {a garbled gate level fails} -body {
    catch {lipole::proof::swing_drive [garbled 2 0.6O0] fall 0.70 1}
} -result 1

test proof-3.9 {a row without its output fails} -body {
    set rows [ramp_rows 0.0 0.70 0.70 0.0 30]
    lset rows 25 [lrange [lindex $rows 25] 0 2]
    catch {lipole::proof::swing_drive $rows fall 0.70 1}
} -result 1

helpers::finish
