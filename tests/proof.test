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
test proof-2.1 {the fit supply keeps its odd points for the proof} -body {
    set indices [lipole::proof::unseen tt 0.70]
    list [llength $indices] [lindex $indices 0] [lindex $indices end]
} -result {50 1 99}

test proof-2.2 {a validation supply inside the threshold family drops its last point} -body {
    set indices [lipole::proof::unseen tt 0.45]
    list [llength $indices] [lindex $indices end]
} -result {100 99}

test proof-2.3 {a validation supply above the threshold family keeps every point} -body {
    llength [lipole::proof::unseen tt 0.80]
} -result 101

helpers::finish
