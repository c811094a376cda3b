# Liberty stage tests: interpolation, refinement, the slowest side state

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require lipole
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
helpers::isolate libflow

# A 3 x 4 table whose entries all differ and whose cells are not planes:
# v = 10 x + y + 0.5 x y on index_1 {1 2 4} and index_2 {0 1 3 7}
set index_1 {1 2 4}
set index_2 {0 1 3 7}
set rows {}
foreach x $index_1 {
    lappend rows [lmap y $index_2 {expr {10.0 * $x + $y + 0.5 * $x * $y}}]
}

# Bilinear value of that table by hand: inside one cell the form is itself
# bilinear, so it is exact
proc exact {x y} { expr {10.0 * $x + $y + 0.5 * $x * $y} }

test libflow-1.1 {a point off the grid in both axes gives the bilinear value} -body {
    format %.6f [lipole::libflow::interpolate $index_1 $index_2 $rows 1.5 2.0]
} -result [format %.6f [exact 1.5 2.0]]

test libflow-1.2 {a point in the last interval of both axes gives the bilinear value} -body {
    format %.6f [lipole::libflow::interpolate $index_1 $index_2 $rows 3.0 5.0]
} -result [format %.6f [exact 3.0 5.0]]

test libflow-1.3 {the last grid point gives its own entry} -body {
    lipole::libflow::interpolate $index_1 $index_2 $rows 4 7
} -result 61.0

# A table whose corners all differ but that is not bilinear in a cell: the
# reading of the centre of cell (1, 2) is the mean of its four corners
test libflow-1.4 {the centre of a cell is the mean of its four corners} -body {
    set table {{1 2 4 8} {3 7 11 19} {5 13 29 61}}
    format %.4f [lipole::libflow::interpolate $index_1 $index_2 $table 3.0 5.0]
} -result [format %.4f [expr {(11 + 19 + 29 + 61) / 4.0}]]

test libflow-1.5 {a point just past the index fails} -body {
    lipole::libflow::interpolate $index_1 $index_2 $rows 4.001 1.0
} -returnCodes error -match glob -result {4.001 is outside the index 1 to 4}

test libflow-1.6 {a point just below the index fails} -body {
    lipole::libflow::interpolate $index_1 $index_2 $rows 2.0 -0.001
} -returnCodes error -match glob -result {-0.001 is outside the index 0 to 7}

test libflow-1.7 {an index of one value fails} -body {
    lipole::libflow::interval {5} 5
} -returnCodes error -result {an index needs two values, not 1}

test libflow-1.8 {a garbled value fails} -body {
    lipole::libflow::interpolate $index_1 $index_2 $rows 1.5 two
} -returnCodes error -match glob -result *

# The slowest side state
test libflow-2.1 {the slowest state is taken entry by entry, the slower state first} -body {
    lipole::libflow::slowest {{{5 9} {7 3}} {{4 10} {6 8}}}
} -result {{5 10} {7 8}}

test libflow-2.2 {the slowest state is taken entry by entry, the slower state last} -body {
    lipole::libflow::slowest {{{4 10} {6 8}} {{5 9} {7 3}}}
} -result {{5 10} {7 8}}

test libflow-2.3 {one state is its own slowest} -body {
    lipole::libflow::slowest {{{4 10} {6 8}}}
} -result {{4 10} {6 8}}

test libflow-2.4 {no state fails} -body {
    lipole::libflow::slowest {}
} -returnCodes error -result {no side state to take the slowest of}

test libflow-2.5 {states of different sizes fail} -body {
    lipole::libflow::slowest {{{4 10} {6 8}} {{5 9}}}
} -returnCodes error -result {the side states' tables differ in size}

# Refinement: the limit is 2.5% or 1 ps, whichever is larger
test libflow-3.1 {2.4% off a 100 ps value passes and 2.6% misses} -body {
    list [lipole::libflow::misses 102.4 100.0] [lipole::libflow::misses 102.6 100.0] \
        [lipole::libflow::misses 97.4 100.0]
} -result {0 1 1}

test libflow-3.2 {0.9 ps off a 10 ps value passes and 1.1 ps misses} -body {
    list [lipole::libflow::misses 10.9 10.0] [lipole::libflow::misses 11.1 10.0] \
        [lipole::libflow::misses 8.9 10.0]
} -result {0 1 1}

test libflow-3.3 {the midpoints of the missed intervals join the index once each} -body {
    lipole::libflow::merge {5 10 20 40} [lipole::libflow::midpoints {5 10 20 40} {2 0 2}]
} -result {5 7.5 10 20 30.0 40}

# Internal net's ramp between the measured slews
test libflow-4.1 {an added slew takes the internal net's ramp linearly between its neighbours} -body {
    set ramps [dict create 5e-12 {fall {delay 10 slew 20} rise {delay 30 slew 40}} \
        10e-12 {fall {delay 14 slew 28} rise {delay 36 slew 44}}]
    list [lipole::libflow::gate_ramp $ramps 7.5e-12 fall] [lipole::libflow::gate_ramp $ramps 10e-12 rise]
} -result {{delay 12.0 slew 24.0} {delay 36 slew 44}}

test libflow-4.2 {a slew beyond the measured ones fails} -body {
    set ramps [dict create 5e-12 {fall {delay 10 slew 20}} 10e-12 {fall {delay 14 slew 28}}]
    lipole::libflow::gate_ramp $ramps 20e-12 fall
} -returnCodes error -match glob -result {*outside the index*}

# Arcs grouped by pin and output, in the model's order
test libflow-5.1 {arcs of one pin and output share a job} -body {
    set model [dict create arcs [dict create \
        A->Y/B [dict create pin A output Y] B->Y/A [dict create pin B output Y] \
        A->Y/!B [dict create pin A output Y]]]
    lipole::libflow::pairs $model
} -result {{A Y} {A->Y/B A->Y/!B} {B Y} B->Y/A}

# An arc left out by its pending key keeps its pin's other states and drops
# the pin's group without when; a garbled or missing tables file fails
proc fake_tables {corner cell name states} {
    set result [dict create index_1 {5 10} index_2 {1 2}]
    foreach id $states value {1 2} {
        foreach edge {fall rise} {
            dict set result states $id $edge \
                [dict create delay [list [list $value 3] {4 5}] slew [list {6 7} [list 8 $value]]]
        }
    }
    lipole::write_file [lipole::libflow::job_path $corner $cell $name tables] $result
}

test libflow-6.1 {the group without when takes the slowest of the pin's states} -setup {
    fake_tables tt nokit_cell A->Y {A->Y/B A->Y/!B}
} -body {
    set model [dict create arcs [dict create \
        A->Y/B [dict create pin A output Y sense negative_unate when B] \
        A->Y/!B [dict create pin A output Y sense positive_unate when !B]]]
    set timing [lipole::libflow::timing_groups tt nokit_cell $model {}]
    set last [lindex $timing end]
    list [llength $timing] [dict exists $last when] [dict get $last timing_sense] \
        [dict get $last cell_fall] [dict get $last rise_transition]
} -result {3 0 non_unate {{2 3} {4 5}} {{6 7} {8 2}}}

test libflow-6.2 {a listed arc is left out with its pin's group without when} -setup {
    fake_tables tt nokit_cell A->Y {A->Y/B A->Y/!B}
} -body {
    set model [dict create arcs [dict create \
        A->Y/B [dict create pin A output Y sense negative_unate when B] \
        A->Y/!B [dict create pin A output Y sense positive_unate when !B]]]
    set timing [lipole::libflow::timing_groups tt nokit_cell $model {lipole-arc:nokit_cell/tt/A->Y/B}]
    list [llength $timing] [dict get [lindex $timing 0] when]
} -result {1 !B}

test libflow-6.3 {a missing tables file fails} -body {
    set model [dict create arcs [dict create A->Y [dict create pin A output Y sense negative_unate when {}]]]
    lipole::libflow::timing_groups ss nokit_cell $model {}
} -returnCodes error -match glob -result *

test libflow-6.4 {a garbled tables file fails} -setup {
    file mkdir [file dirname [lipole::libflow::job_path ff nokit_cell A->Y tables]]
    file copy -force [file join $helpers::cases libflow_garbled_tables.txt] \
        [lipole::libflow::job_path ff nokit_cell A->Y tables]
} -body {
    set model [dict create arcs [dict create A->Y [dict create pin A output Y sense negative_unate when {}]]]
    lipole::libflow::timing_groups ff nokit_cell $model {}
} -returnCodes error -match glob -result *

helpers::finish
