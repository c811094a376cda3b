# Flow tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require lipole
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
helpers::isolate flow

# List the pending keys with and without the inverter at tt
set listed {lipole-driver:INVx1_ASAP7_75t_R/tt lipole-histograms}
set unlisted {lipole-driver:NAND2x2_ASAP7_75t_L/tt lipole-histograms}

# Judge pending rows against 5%
test flow-1.1 {a miss of 5.01% that is not listed is a problem} -body {
    lipole::flow::pending_problems {INVx1_ASAP7_75t_R/tt 5.01} $unlisted
} -result {{INVx1_ASAP7_75t_R at tt misses with 5.01% and is not in signoff/pending}}

test flow-1.2 {5.00% that is not listed meets the bound} -body {
    lipole::flow::pending_problems {INVx1_ASAP7_75t_R/tt 5.00} $unlisted
} -result {}

test flow-1.3 {a listed cell at 4.99% is a stale row} -body {
    lipole::flow::pending_problems {INVx1_ASAP7_75t_R/tt 4.99} $listed
} -result {{INVx1_ASAP7_75t_R at tt meets the bound (4.99%) but signoff/pending leaves it out}}

test flow-1.4 {a listed miss of 5.01% is fine} -body {
    lipole::flow::pending_problems {INVx1_ASAP7_75t_R/tt 5.01} $listed
} -result {}

test flow-1.5 {a worst that is not a number fails} -body {
    lipole::flow::pending_problems {INVx1_ASAP7_75t_R/tt n/a} $listed
} -returnCodes error -result {INVx1_ASAP7_75t_R/tt has no worst error: 'n/a'}

test flow-1.6 {each cell and corner is judged on its own} -body {
    lipole::flow::pending_problems {INVx1_ASAP7_75t_R/tt 5.01 INVx1_ASAP7_75t_R/ss 5.01} $listed
} -result {{INVx1_ASAP7_75t_R at ss misses with 5.01% and is not in signoff/pending}}

# Read the pending file
test flow-2.1 {pending_keys reads the first word of every row} -setup {
    set path [makeFile "# open items\n\nlipole-driver:INVx1_ASAP7_75t_R/ss  worst 11.57%\n  lipole-liberty  not built\n" pending]
} -body {
    lipole::flow::pending_keys $path
} -cleanup {
    removeFile pending
} -result {lipole-driver:INVx1_ASAP7_75t_R/ss lipole-liberty}

# Pick the fit points
test flow-3.1 {fit_points keeps 51 even points of each fit supply} -body {
    set p [helpers::dipole pulldown]
    set full {}
    foreach supply {0.45 0.50 0.70} {
        dict set full $supply [helpers::sweep $p $supply 0.01]
    }
    set fit [lipole::flow::fit_points $full tt]
    set lower [dict get $fit 0.45]
    set upper [dict get $fit 0.70]
    list [dict keys $fit] [llength $lower] [llength $upper] \
        [format %.4f [lindex $lower 1 0]] [format %.4f [lindex $lower end 0]] \
        [format %.4f [lindex $upper 1 0]] [format %.4f [lindex $upper end 0]]
} -result {{0.45 0.70} 51 51 0.0090 0.4500 0.0140 0.7000}

helpers::finish
