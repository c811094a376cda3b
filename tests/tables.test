# Tests of the comparison of every table point with ngspice

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require lipole
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
helpers::isolate tables

set small_path [file join $helpers::cases tables_small.lib]
set small_text [lipole::read_file $small_path]

# Write a changed copy of the small library and read it
proc read_changed {from to {count 1}} {
    set text $::small_text
    set position [string first $from $text]
    if {$position < 0} { error "the small library holds no '$from'" }
    for {set done 0} {$done < $count} {incr done} {
        set position [string first $from $text]
        set text [string replace $text $position [expr {$position + [string length $from] - 1}] $to]
    }
    set path [makeFile {} changed.lib]
    lipole::write_file $path $text
    return [lipole::tables::read_library $path]
}

# A case of one state on a 3 x 3 grid whose corners all differ
proc small_case {} {
    set library [lipole::tables::read_library $::small_path]
    set groups [dict get $library cells NAND2x2_ASAP7_75t_L]
    return [lipole::tables::library_cases NAND2x2_ASAP7_75t_L $groups {A B}]
}

test tables-1.1 {the small library reads whole} -body {
    set library [lipole::tables::read_library $small_path]
    set groups [dict get $library cells NAND2x2_ASAP7_75t_L]
    list [dict get $library thresholds slew_upper_threshold_pct_fall] [llength $groups] \
        [dict get [lindex $groups 0] when] [dict get [lindex $groups 1] when] \
        [dict get [lindex $groups 0] tables cell_rise values] \
        [dict get [lindex $groups 0] tables fall_transition index_2]
} -result {90 2 B {} {{10 12 16} {13 15.5 20} {18 21 27}} {1 2 4}}

test tables-1.2 {an unclosed quote stops the reading} -body {
    read_changed {when : "B";} {when : "B;}
} -returnCodes error -match glob -result {*}

test tables-1.3 {a missing table fails} -body {
    read_changed {fall_transition (t3)} {fall_transitions (t3)}
} -returnCodes error -match glob -result {*0 fall_transition tables, not one*}

test tables-1.4 {a row too short fails} -body {
    read_changed {"18, 21, 27"} {"18, 21"}
} -returnCodes error -match glob -result {*a row holds 2 values for 3 index_2 values*}

test tables-1.5 {a value that is no number fails} -body {
    read_changed {"13, 15.5, 20"} {"13, x, 20"}
} -returnCodes error -match glob -result {*'x' is not a number*}

test tables-1.6 {another time unit fails} -body {
    read_changed {time_unit : "1ps";} {time_unit : "1ns";}
} -returnCodes error -match glob -result {*the time unit is not 1ps*}

test tables-1.7 {a missing threshold fails} -body {
    read_changed {slew_derate_from_library : 1;} {}
} -returnCodes error -match glob -result {*gives no slew_derate_from_library*}

test tables-1.8 {an index that does not ascend fails} -body {
    read_changed {index_2 ("1, 2, 4");} {index_2 ("1, 4, 2");}
} -returnCodes error -match glob -result {*index_2 does not ascend (4, then 2)*}

test tables-1.9 {a library that ends inside a group fails} -body {
    set path [makeFile {} cut.lib]
    lipole::write_file $path [string range $small_text 0 [expr {[string length $small_text] / 2}]]
    lipole::tables::read_library $path
} -returnCodes error -match glob -result {*ends inside a statement*}

test tables-2.1 {a when gives each pin its level} -body {
    lipole::tables::when_levels {B1&!A2&!A1}
} -result {B1 1 A2 0 A1 0}

test tables-2.2 {a when that is no conjunction fails} -body {
    lipole::tables::when_levels {A|B}
} -returnCodes error -match glob -result {*is not a pin or a negated pin*}

test tables-2.3 {a when that names a pin twice fails} -body {
    lipole::tables::when_levels {A&!A}
} -returnCodes error -result {when 'A&!A' names A twice}

test tables-3.1 {the group without when takes the states of its pin} -body {
    lassign [small_case] first second
    list [dict get $first label] [dict keys [dict get $first states]] \
        [dict get $second label] [dict keys [dict get $second states]] \
        [dict get $first states A->Y/B sides]
} -result {A->Y/B A->Y/B A->Y A->Y/B {B 1}}

test tables-3.2 {a when that leaves an input without a level fails} -body {
    set library [lipole::tables::read_library $small_path]
    lipole::tables::library_cases NAND2x2_ASAP7_75t_L [dict get $library cells NAND2x2_ASAP7_75t_L] {A B C}
} -returnCodes error -match glob -result {*does not give every other input a level*}

test tables-3.3 {a group without when on a cell of two inputs and no state fails} -body {
    set library [read_changed {when : "B";} {} ]
    lipole::tables::library_cases NAND2x2_ASAP7_75t_L [dict get $library cells NAND2x2_ASAP7_75t_L] {A B}
} -returnCodes error -match glob -result {*A->Y has no when and no group of that pin has one*}

test tables-4.1 {the points are the grid and the centre of every grid cell} -body {
    set points [lipole::tables::points {10 20 40} {1 2 4}]
    list [llength $points] [lindex $points 0] [lindex $points 8] [lrange $points 9 end]
} -result {13 {grid 10 1} {grid 40 4} {{centre 15.0 1.5} {centre 15.0 3.0} {centre 30.0 1.5} {centre 30.0 3.0}}}

test tables-4.5 {the sample keeps the ends of the grid and the centres of its corner cells} -body {
    set points [lipole::tables::points {5 10 20 40 80} {1 2 4 8} sample]
    list [llength $points] [lmap point $points {lrange $point 1 2}]
} -result {10 {{5 1} {5 2} {5 8} {80 1} {80 2} {80 8} {7.5 1.5} {7.5 6.0} {60.0 1.5} {60.0 6.0}}}

test tables-4.6 {points are every point or the sample} -body {
    lipole::tables::points {5 10} {1 2} some
} -returnCodes error -result {points 'some' are neither every nor sample}

test tables-4.7 {requests of two cells with the same arc stay apart} -body {
    set case [lindex [small_case] 0]
    set other [dict replace $case cell NAND2xp5_ASAP7_75t_R]
    set requests [lipole::tables::requests [list $case $other] sample]
    list [dict keys $requests] [dict get $requests {NAND2xp5_ASAP7_75t_R A->Y/B} cell] \
        [dict keys [dict get $requests {NAND2x2_ASAP7_75t_L A->Y/B} edges rise]]
} -result {{{NAND2x2_ASAP7_75t_L A->Y/B} {NAND2xp5_ASAP7_75t_R A->Y/B}} NAND2xp5_ASAP7_75t_R {10 40 15.0 30.0}}

test tables-4.2 {a point is read bilinearly off the grid in both axes} -body {
    # 10 12 16 / 13 15.5 20 / 18 21 27 at (15, 1.5): the mean of 10, 12, 13, 15.5
    lipole::tables::read_point {10 20 40} {1 2 4} {{10 12 16} {13 15.5 20} {18 21 27}} 15 1.5
} -result 12.625

test tables-4.3 {a point in the last interval of both axes} -body {
    # at (30, 3): the mean of 15.5, 20, 21 and 27
    lipole::tables::read_point {10 20 40} {1 2 4} {{10 12 16} {13 15.5 20} {18 21 27}} 30 3
} -result 20.875

test tables-4.4 {a grid point reads its own entry} -body {
    lipole::tables::read_point {10 20 40} {1 2 4} {{10 12 16} {13 15.5 20} {18 21 27}} 40 2
} -result 21.0

test tables-5.1 {a positive unate state brings the output low with its pin low} -body {
    lipole::tables::arc B->Y/!A {pin B output Y sides {A 0} sense positive_unate}
} -result {id B->Y/!A pin B output Y pulldown {A 0 B 0} pullup {A 0 B 1}}

test tables-5.2 {a negative unate state brings the output low with its pin high} -body {
    lipole::tables::arc A->Y/B {pin A output Y sides {B 1} sense negative_unate}
} -result {id A->Y/B pin A output Y pulldown {B 1 A 1} pullup {B 1 A 0}}

test tables-5.3 {a side state that is not unate fails} -body {
    lipole::tables::arc A->Y {pin A output Y sides {} sense non_unate}
} -returnCodes error -match glob -result {*must be positive_unate or negative_unate*}

# Results of ngspice for the small case: every point of both edges at a
# share of the table's value, with the slowest state given a second
# state of its own
proc results_of {case scale} {
    set results {}
    foreach edge {fall rise} {
        foreach point [lipole::tables::points [dict get $case index_1] [dict get $case index_2]] {
            lassign $point kind x y
            set pair {}
            foreach kind {delay slew} {
                lappend pair [expr {$scale * [lipole::tables::read_point [dict get $case index_1] \
                    [dict get $case index_2] [dict get $case tables $kind $edge] $x $y]}]
            }
            dict set results [list NAND2x2_ASAP7_75t_L [lindex [dict keys [dict get $case states]] 0]] $edge \
                [lipole::tables::point_key $x $y] $pair
        }
    }
    return $results
}

test tables-6.1 {a figure within the bound has a share below 1} -body {
    set case [lindex [small_case] 0]
    set figures [lipole::tables::compare [list $case] [results_of $case 1.0]]
    list [llength $figures] [tcl::mathfunc::max {*}[lmap figure $figures {lindex $figure 0}]]
} -result {52 0.0}

test tables-6.2 {a 2 ps floor: a figure just past 2 ps off passes 1} -body {
    set case [lindex [small_case] 0]
    # the smallest entry is 10 ps; 12.01 ps against 10 is 2.01 ps off
    set results [results_of $case 1.0]
    dict set results {NAND2x2_ASAP7_75t_L A->Y/B} rise [lipole::tables::point_key 10 1] {12.01 20.0}
    set figures [lipole::tables::compare [list $case] $results]
    set worst [lipole::dcalc::worst [lmap figure $figures {list [lindex $figure 0] [lindex $figure 5]}]]
    list [format %.4f [lindex $worst 0]] [lindex $worst 1]
} -result {1.0050 {NAND2x2_ASAP7_75t_L A->Y/B cell_rise rise delay at 10 ps, 1 fF (grid)}}

test tables-6.3 {the 5% share: a figure just past 5% of a slew of 45 ps passes 1} -body {
    set case [lindex [small_case] 0]
    set results [results_of $case 1.0]
    # the table gives 45 ps; ngspice at 42.8 ps puts it 5.14% off, 2.2 ps past 2.14 ps
    dict set results {NAND2x2_ASAP7_75t_L A->Y/B} fall [lipole::tables::point_key 40 4] {28 42.8}
    set figures [lipole::tables::compare [list $case] $results]
    set worst [lipole::dcalc::worst [lmap figure $figures {list [lindex $figure 0] [lindex $figure 5]}]]
    list [format %.4f [lindex $worst 0]] [lindex $worst 1]
} -result {1.0280 {NAND2x2_ASAP7_75t_L A->Y/B fall_transition fall slew at 40 ps, 4 fF (grid)}}

test tables-6.4 {a centre is judged on the bilinear reading of the table} -body {
    set case [lindex [small_case] 0]
    set results [results_of $case 1.0]
    # the table reads 20.875 ps at (30, 3); ngspice 23.0 is 2.125 ps off
    dict set results {NAND2x2_ASAP7_75t_L A->Y/B} rise [lipole::tables::point_key 30.0 3.0] {23.0 34.75}
    set figures [lipole::tables::compare [list $case] $results]
    set worst [lipole::dcalc::worst [lmap figure $figures {list [lindex $figure 0] [lindex $figure 5]}]]
    list [format %.4f [lindex $worst 0]] [lindex $worst 1]
} -result {1.0625 {NAND2x2_ASAP7_75t_L A->Y/B cell_rise rise delay at 30 ps, 3 fF (centre)}}

# A case of two states whose figures differ, in both orders
proc two_states {order} {
    set case [lindex [small_case] 1]
    set state [dict get $case states A->Y/B]
    set states {}
    foreach id $order { dict set states $id $state }
    dict set case states $states
    return $case
}

test tables-6.5 {a group of two states takes the greater ngspice figure, in either order} -body {
    set result {}
    foreach order {{A->Y/B A->Y/!B} {A->Y/!B A->Y/B}} {
        set case [two_states $order]
        set results [results_of [lindex [small_case] 0] 1.0]
        # the second state is 20% slower everywhere: the table, at 1.0, is 1/1.2 of it
        foreach edge {fall rise} {
            dict for {key pair} [dict get $results {NAND2x2_ASAP7_75t_L A->Y/B} $edge] {
                dict set results {NAND2x2_ASAP7_75t_L A->Y/!B} $edge $key [lmap value $pair {expr {1.2 * $value}}]
            }
        }
        set figures [lipole::tables::compare [list $case] $results]
        lappend result [format %.4f [lindex [lindex $figures 0] 2]]
    }
    set result
} -result {-16.6667 -16.6667}

test tables-6.6 {a missing ngspice point fails} -body {
    set case [lindex [small_case] 0]
    set results [results_of $case 1.0]
    dict unset results {NAND2x2_ASAP7_75t_L A->Y/B} fall [lipole::tables::point_key 15.0 1.5]
    lipole::tables::compare [list $case] $results
} -returnCodes error -result {no ngspice run of NAND2x2_ASAP7_75t_L A->Y/B fall at 15,1.5}

test tables-7.1 {the summary takes the worst of each kind in either order} -body {
    set a {0.5 -1 -5 19 20 a cell arc delay}
    set b {1.5 3 15 23 20 b cell arc delay}
    set c {0.2 0.1 1 10 9.9 c cell arc slew}
    set result {}
    foreach figures [list [list $a $b $c] [list $c $b $a]] {
        set summary [lipole::tables::summary $figures]
        lappend result [dict get $summary delay share] [dict get $summary delay label] \
            [dict get $summary delay worst_pct] [dict get $summary delay median_pct] [dict get $summary slew count]
    }
    set result
} -result {1.5 b 15 10.0 1 1.5 b 15 10.0 1}

test tables-7.2 {a summary without slews fails} -body {
    lipole::tables::summary [list {0.5 -1 -5 19 20 a cell arc delay}]
} -returnCodes error -result {no slew figure to judge}

test tables-8.1 {a miss needs its row and a row needs its miss} -body {
    set figures {
        {1.2 3 6 53 50 x INVx1_ASAP7_75t_R A->Y delay}
        {1.1 3 6 53 50 y INVx1_ASAP7_75t_R A->Y slew}
        {0.9 1 1 51 50 z NAND2x2_ASAP7_75t_L A->Y/B delay}
    }
    set found [lipole::tables::misses $figures tt]
    list [dict keys $found] [lindex [dict get $found lipole-arc:INVx1_ASAP7_75t_R/tt/A->Y] 5] \
        [lipole::tables::miss_problems $found tt {lipole-arc:INVx1_ASAP7_75t_R/tt/A->Y}] \
        [lipole::tables::miss_problems $found tt {lipole-arc:NAND2x2_ASAP7_75t_L/ss/A->Y/B}] \
        [lipole::tables::miss_problems {} tt {lipole-arc:INVx1_ASAP7_75t_R/tt/A->Y other}]
} -result {lipole-arc:INVx1_ASAP7_75t_R/tt/A->Y x {} {{lipole-arc:INVx1_ASAP7_75t_R/tt/A->Y misses and is not in signoff/pending: x, 53.00 ps against 50.00 ps (+6.0%, share 1.200)}} {{lipole-arc:INVx1_ASAP7_75t_R/tt/A->Y stands in signoff/pending but its tables no longer miss}}}

test tables-8.3 {a group without when needs no row while one of its states has one} -body {
    set figures {{1.3 3 6 53 50 w AOI22x1_ASAP7_75t_SL B2->Y delay {B2->Y/B1&!A2&!A1 B2->Y/B1&A2&!A1}}}
    list [dict keys [lipole::tables::misses $figures ff {lipole-arc:AOI22x1_ASAP7_75t_SL/ff/B2->Y/B1&A2&!A1}]] \
        [dict keys [lipole::tables::misses $figures ff {lipole-arc:AOI22x1_ASAP7_75t_SL/tt/B2->Y/B1&A2&!A1}]]
} -result {{} lipole-arc:AOI22x1_ASAP7_75t_SL/ff/B2->Y}

test tables-8.2 {a share of exactly 1 is no miss} -body {
    lipole::tables::misses {{1.0 2 4 52 50 x INVx1_ASAP7_75t_R A->Y delay}} tt
} -result {}

test tables-8.4 {a transient runs past its ramp for the base times a power of 2} -body {
    # base 100 ps and 1.5 times the hint: 0 -> 100 ps, 60 -> 190 -> 200 ps,
    # 66.67 -> 200 ps, 67 -> 200.5 -> 400 ps; a negative hint counts as 0
    lmap hint {0 60 66.66 67 -5} {format %.3g [lipole::tables::settle $hint]}
} -result {1e-10 2e-10 2e-10 4e-10 1e-10}

test tables-8.5 {the timing report gives the stage's figures and misses, or says they are missing} -body {
    set before [lipole::report::table_points tt]
    set figures {
        {1.2 3 6 53 50 x INVx1_ASAP7_75t_R A->Y delay A->Y}
        {0.5 1 2 51 50 y INVx1_ASAP7_75t_R A->Y slew A->Y}
    }
    lipole::write_file [lipole::build_dir tables tt.tcl] [dict create corner tt commit abc1234 workers 2 seconds 1.0 \
        summary [lipole::tables::summary $figures] misses [lipole::tables::misses $figures tt] figures $figures]
    set after [lipole::report::table_points tt]
    file delete [lipole::build_dir tables tt.tcl]
    list [lindex $before 0] [lindex $after 4] [lindex $after end-1]
} -result {{Every table point against ngspice: not in this build (`lipole tables` has not run at tt).} {| delay | 1 | 1.200 | x | 6.00 | 6.00 |} {- `lipole-arc:INVx1_ASAP7_75t_R/tt/A->Y`: x, 53.00 ps against 50.00 ps (+3.00 ps, +6.0%, share 1.200)}}

# Decks and runs

set target [lipole::deck::kit_target tt]
set asap7 [dict get [lipole::liberty::header INVx1_ASAP7_75t_R tt] thresholds]
set inverter [lipole::tables::arc A->Y {pin A output Y sides {} sense negative_unate}]

test tables-9.1 {a deck ramps the input rail to rail in the slew over 0.8 and steps at most 1 ps} -body {
    set topology [lipole::kit::prepare INVx1_ASAP7_75t_R]
    set deck [lipole::deck::table $target $topology $inverter rise 320e-12 {0.72e-15 2e-15} {300e-12 400e-12} $asap7]
    set text [dict get $deck text]
    list [regexp {vin in 0 pwl\(0 0.7 20e-12 0.7 4.2e-10 0\)} $text] \
        [regexp -all {alter cload} $text] [regexp {tran 1e-12 7.205e-10 0 9.99e-13} $text] \
        [regexp {tran 1e-12 8.205e-10 0 9.99e-13} $text] \
        [regexp {meas tran delay_1 trig v\(in\) val=0.35 fall=1 targ v\(out\) val=0.35 rise=1} $text]
} -result {1 2 1 1 1}

test tables-9.2 {a fast slew steps at a tenth of its slew and ends half a step past a whole step} -body {
    set topology [lipole::kit::prepare INVx1_ASAP7_75t_R]
    set deck [lipole::deck::table $target $topology $inverter fall 8e-12 {0.72e-15} {300e-12} $asap7]
    regexp {tran 8e-13 3.308e-10 0 7.992e-13} [dict get $deck text]
} -result 1

test tables-9.3 {loads and settling times must pair} -body {
    set topology [lipole::kit::prepare INVx1_ASAP7_75t_R]
    lipole::deck::table $target $topology $inverter fall 8e-12 {0.72e-15 1e-15} {300e-12} $asap7
} -returnCodes error -result {INVx1_ASAP7_75t_R A->Y: 2 loads and 1 settling times}

test tables-9.4 {a run that gives too few numbers or a slew below 0 fails, and a delay below 0 reads} -body {
    set path [makeFile "  1e-11 2e-11 3e-11\n" short.txt]
    set bad [makeFile "  1e-11 -2e-11\n" negative.txt]
    set early [makeFile "  -1.5e-14 2e-11\n" early.txt]
    list [catch {lipole::tables::read_run $path deck 2} one] $one \
        [catch {lipole::tables::read_run $bad deck 1} two] $two [lipole::tables::read_run $early deck 1]
} -result {1 {deck deck: /*short.txt holds 3 values, not the 4 of one row} 1 {deck deck: /*negative.txt gives the slew -2e-11, not a positive time} {{-0.015 20.0}}} -match glob

test tables-10.1 {the table deck's delay and slew agree with the start transient's waveform on INVx1 at tt} -body {
    # the start deck ramps at 320 ps into 0.72 fF with a fixed 1 ps step and
    # writes the waveform; its 50% crossings are read here by linear steps
    set topology [lipole::kit::prepare INVx1_ASAP7_75t_R]
    set model_arc {id A->Y pin A output Y pulldown {A 1} pullup {A 0}}
    set start_deck [lipole::deck::start $target $topology $model_arc {gate A} rise]
    set entry [lindex [lipole::run::batch [list $start_deck]] 0]
    set rows [lipole::run::read_table [file join $entry start.txt]]
    set crossings {}
    foreach column {1 3 3 3} direction {fall rise rise rise} level {0.35 0.35 0.07 0.63} {
        set last {}
        foreach row $rows {
            set time [lindex $row 0]
            set value [lindex $row $column]
            if {$last ne {}} {
                lassign $last t0 v0
                if {($direction eq "fall" && $v0 > $level && $value <= $level) || ($direction eq "rise" && $v0 < $level && $value >= $level)} {
                    lappend crossings [expr {$t0 + ($time - $t0) * ($level - $v0) / ($value - $v0)}]
                    break
                }
            }
            set last [list $time $value]
        }
    }
    lassign $crossings input_mid output_mid output_low output_high
    set by_hand [expr {($output_mid - $input_mid) * 1e12}]
    set slew_by_hand [expr {($output_high - $output_low) * 1e12}]
    set requests [dict create {INVx1_ASAP7_75t_R A->Y} [dict create cell INVx1_ASAP7_75t_R \
        state {pin A output Y sides {} sense negative_unate} edges {rise {320 {0.72 60}}}]]
    set results [lipole::tables::measure $target $requests $asap7]
    lassign [dict get $results {INVx1_ASAP7_75t_R A->Y} rise [lipole::tables::point_key 320 0.72]] table table_slew
    list [format %.2f $table] [expr {abs($table - $by_hand) < 0.05}] [expr {abs($table_slew - $slew_by_hand) < 0.05}]
} -result {40.19 1 1}

test tables-10.2 {a run too short for its measures fails after its reruns} -body {
    set saved [list $lipole::tables::settle_base $lipole::tables::settle_share]
    set lipole::tables::settle_base 1e-12
    set lipole::tables::settle_share 0.0
    set requests [dict create {INVx1_ASAP7_75t_R A->Y} [dict create cell INVx1_ASAP7_75t_R \
        state {pin A output Y sides {} sense negative_unate} edges {rise {160 {23.04 0}}}]]
    set code [catch {lipole::tables::measure $target $requests $asap7} message]
    lassign $saved lipole::tables::settle_base lipole::tables::settle_share
    list $code [string match {*deck table_INVx1_ASAP7_75t_R_tt_A_Y_rise_160ps: *out of interval*} $message]
} -result {1 1}

test tables-10.3 {halving the step at the fastest slew moves no figure by 0.05 ps} -body {
    # 5 ps into 0.72 fF steps at 0.5 ps; a limit of 0.25 ps halves it
    set requests [dict create {INVx1_ASAP7_75t_R A->Y} [dict create cell INVx1_ASAP7_75t_R \
        state {pin A output Y sides {} sense negative_unate} edges {fall {5 {0.72 20}} rise {5 {0.72 20}}}]]
    set key [lipole::tables::point_key 5 0.72]
    set coarse [lipole::tables::measure $target $requests $asap7]
    set saved $lipole::tables::step_limit
    set lipole::tables::step_limit 0.25e-12
    set fine [lipole::tables::measure $target $requests $asap7]
    set lipole::tables::step_limit $saved
    set moves {}
    foreach edge {fall rise} {
        foreach a [dict get $coarse {INVx1_ASAP7_75t_R A->Y} $edge $key] b [dict get $fine {INVx1_ASAP7_75t_R A->Y} $edge $key] {
            lappend moves [expr {abs($a - $b) < 0.05}]
        }
    }
    set moves
} -result {1 1 1 1}

helpers::finish
