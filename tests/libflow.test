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

# Internal net's waveform between the measured slews and loads: each time
# of a two-level waveform follows t = 100 s + 10 l + s l on slews {1 2 4}
# and loads {1 3}, so every corner differs and the form is bilinear
proc made_ramps {} {
    set ramps {}
    foreach s {1 2 4} {
        foreach l {1 3} {
            dict set ramps $s $l fall [list [expr {100.0 * $s + 10.0 * $l + $s * $l}] \
                [expr {1000.0 + 100.0 * $s + 10.0 * $l + $s * $l}]]
        }
    }
    return $ramps
}

test libflow-4.1 {an added point off the grid in both axes takes the bilinear times} -body {
    lipole::libflow::wave_times [made_ramps] 1.5 2.0 fall
} -result {173.0 1173.0}

test libflow-4.2 {a point in the last slew interval takes the bilinear times} -body {
    lipole::libflow::wave_times [made_ramps] 3.0 2.0 fall
} -result {326.0 1326.0}

test libflow-4.3 {a measured point takes its own times} -body {
    lipole::libflow::wave_times [made_ramps] 4 3 fall
} -result {442.0 1442.0}

test libflow-4.4 {a slew beyond the measured ones fails} -body {
    lipole::libflow::wave_times [made_ramps] 5.0 2.0 fall
} -returnCodes error -match glob -result {*outside the index*}

test libflow-4.5 {an axis of one value takes that value and refuses another} -body {
    set ramps [dict create 2e-11 [dict create 7.2e-16 {rise {1 2}}]]
    list [lipole::libflow::wave_times $ramps 20e-12 0.72e-15 rise] \
        [catch {lipole::libflow::wave_times $ramps 20e-12 1e-15 rise} message] $message
} -result {{1.0 2.0} 1 {1e-15 is not the one measured value 7.2e-16}}

test libflow-4.6 {the waveform carries its first and last segments on to the rails} -body {
    lipole::libflow::wave_of {10 20 50 60} {0.1 0.2 0.8 0.9}
} -result {{0.0 0.0} {10 0.1} {20 0.2} {50 0.8} {60 0.9} {70.0 1.0}}

test libflow-4.7 {a waveform whose end segment does not ascend fails} -body {
    lipole::libflow::wave_of {10 20 60 60} {0.1 0.2 0.8 0.9}
} -returnCodes error -result {the gate net passes 0.9 of its swing before 0.8}

test libflow-4.8 {a waveform short of a time fails} -body {
    lipole::libflow::wave_of {10 20 60} {0.1 0.2 0.8 0.9}
} -returnCodes error -result {a gate waveform needs a time for each of two levels or more}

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

# Refinement on made-up states: each state is a plane in slew x and load y
# (state S1 10 + x, state S2 10 + 3 y, both kinds), so interpolation reads
# each state exactly, but the slowest of them bends where they cross
proc with_planes {script} {
    foreach name {lipole::libflow::point lipole::timing::circuit lipole::timing::settle} {
        rename $name ${name}_of_model
    }
    proc lipole::libflow::point {context id edge x y {levels {}}} {
        set value [expr {$id eq "S1" ? 10.0 + $x : 10.0 + 3.0 * $y}]
        return [list $value $value]
    }
    proc lipole::timing::circuit {args} { return {} }
    proc lipole::timing::settle {circuit} { return {} }
    set code [catch {uplevel 1 $script} result]
    foreach name {lipole::libflow::point lipole::timing::circuit lipole::timing::settle} {
        rename $name {}
        rename ${name}_of_model $name
    }
    return -code $code $result
}

proc plane_job {states} {
    set outcap {output_fF {pulldown 1 pullup 1} coupling_fF {pulldown 0 pullup 0} joints_fF {}}
    set job [dict create corner tt header [dict create thresholds {} \
        template [dict create index_1 {0 10 20} index_2 {0 5 10}]]]
    foreach id $states { dict set job states $id [dict create record {} outcap $outcap ramps {}] }
    set path [file join [temporaryDirectory] planes-job.txt]
    lipole::write_file $path $job
    return $path
}

# By hand, the slowest at the four centres is 17.5, 25, 32.5 and 32.5
# against readings of 20, 26.25, 32.5 and 33.75: three cells miss by more
# than 1 ps, which adds every midpoint of both axes in one round
test libflow-7.1 {one round of refinement adds the midpoints where the slowest of two planes bends} -body {
    set out [file join [temporaryDirectory] planes-tables.txt]
    set saved $lipole::libflow::refine_rounds
    set lipole::libflow::refine_rounds 1
    set code [catch {with_planes { lipole::libflow::timing_arc [plane_job {S1 S2}] $out }} message]
    set lipole::libflow::refine_rounds $saved
    if {$code} { error $message }
    set tables [lipole::read_file $out]
    list [dict get $tables index_1] [dict get $tables index_2]
} -cleanup {
    file delete $out [file join [temporaryDirectory] planes-job.txt]
} -result {{0 5.0 10 15.0 20} {0 2.5 5 7.5 10}}

test libflow-7.2 {a single plane needs no added point} -body {
    set out [file join [temporaryDirectory] plane-tables.txt]
    with_planes { lipole::libflow::timing_arc [plane_job {S1}] $out }
    set tables [lipole::read_file $out]
    list [dict get $tables index_1] [dict get $tables index_2] [dict get $tables points]
} -cleanup {
    file delete $out [file join [temporaryDirectory] planes-job.txt]
} -result {{0 10 20} {0 5 10} 26}

helpers::finish
