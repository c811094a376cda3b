# Reference run tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require lipole
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
helpers::isolate reference

set target [lipole::deck::kit_target tt]
set work [makeDirectory reference-work]
set hand_net [helpers::read_case ladder_line.txt]
set line_sides {
    INVx1_ASAP7_75t_R {A {}}
    AOI22x1_ASAP7_75t_SL {A2 {A1 1 B1 0 B2 0}}
}
set nand_arc {id A->Y/B pin A output Y pulldown {A 1 B 1} pullup {A 0 B 1}}
set inverter_arc {id A->Y pin A output Y pulldown {A 1} pullup {A 0}}
set asap7 [dict get [lipole::liberty::header NAND2x2_ASAP7_75t_L tt] thresholds]

# Made-up thresholds, unequal on every count and different on each edge
set unequal {
    input_threshold_pct_rise 40 input_threshold_pct_fall 60
    output_threshold_pct_rise 45 output_threshold_pct_fall 55
    slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_rise 80
    slew_lower_threshold_pct_fall 25 slew_upper_threshold_pct_fall 75
    slew_derate_from_library 0.5
}

proc case {name} {
    return [file join $helpers::cases $name]
}

# Split a deck's text into lines
proc deck_lines {deck} {
    return [split [dict get $deck text] \n]
}

# Collect the wire elements of a deck as {name node node value}
proc elements {deck prefix} {
    set result {}
    foreach line [deck_lines $deck] {
        if {[string match $prefix* $line]} { lappend result [regexp -all -inline {\S+} $line] }
    }
    return $result
}

# Compare the values of elements with hand values
proc values_match {elements expected} {
    if {[llength $elements] != [llength $expected]} { return 0 }
    foreach element $elements hand $expected {
        lassign $element name first second value
        lassign $hand hand_first hand_second hand_value
        if {$first ne $hand_first || $second ne $hand_second} { return 0 }
        if {[helpers::relative $value $hand_value] > 1e-9} { return 0 }
    }
    return 1
}

# Ladder deck

puts "reference.test: building the ladder decks of the hand-made line"

set fall_deck [lipole::deck::ladder $target $hand_net $line_sides $nand_arc fall 20e-12 $asap7]
set rise_deck [lipole::deck::ladder $target $hand_net $line_sides $nand_arc rise 20e-12 $asap7]

test reference-1.1 {the ladder deck is named by net, corner, edge and slew and includes every cell once} -body {
    set lines [deck_lines $fall_deck]
    list [dict get $fall_deck name] [lindex $lines 0] [dict get $fall_deck outputs] \
        [lsearch -all -inline $lines .include*]
} -result [list ladder_ladder_line_tt_fall_20ps {lipole ladder: net ladder_line at tt, NAND2x2_ASAP7_75t_L A->Y\
    on the fall edge of its output into r1 r2, input slew 20e-12 s} {ladder.txt 1} \
    [list ".include [lipole::kit::models_file tt]" \
        ".include [lipole::build_dir netlists NAND2x2_ASAP7_75t_L.sp]" \
        ".include [lipole::build_dir netlists INVx1_ASAP7_75t_R.sp]" \
        ".include [lipole::build_dir netlists AOI22x1_ASAP7_75t_SL.sp]"]]

test reference-1.2 {every resistor of the line is in the deck in ohms} -body {
    values_match [elements $fall_deck rwire] {
        {n_drv_y n_ladder_line_1 100} {n_ladder_line_1 n_r1_a 20}
        {n_ladder_line_1 n_ladder_line_2 80} {n_ladder_line_2 n_r2_a2 20}
    }
} -result 1

test reference-1.3 {every capacitance of the line is in the deck in farads} -body {
    values_match [elements $fall_deck cwire] {
        {n_drv_y 0 2.5e-16} {n_ladder_line_1 0 5e-16} {n_r1_a 0 7.5e-16}
        {n_ladder_line_2 0 4e-16} {n_r2_a2 0 2e-16}
    }
} -result 1

# NAND2x2 ports are VSS VDD B A Y and AOI22x1 ports VSS VDD B2 B1 A2 A1 Y.
test reference-1.4 {the driver and the receivers have their side inputs tied and their outputs loaded} -body {
    set lines [deck_lines $fall_deck]
    list [lsearch -inline $lines vin*] [lsearch -all -inline $lines x*] [lsearch -all -inline $lines cload*]
} -result {{vin in 0 pwl(0 0 20e-12 0 4.5e-11 0.7)}\
    {{xdriver 0 vdd vdd in n_drv_y NAND2x2_ASAP7_75t_L} {xr1 0 vdd n_r1_a o_r1_y INVx1_ASAP7_75t_R}\
    {xr2 0 vdd 0 0 n_r2_a2 vdd o_r2_y AOI22x1_ASAP7_75t_SL}}\
    {{cload_r1_y o_r1_y 0 0.72e-15} {cload_r2_y o_r2_y 0 0.72e-15}}}

# The largest Elmore delay with 1 fF on each pin is that of r2:
#   0.1 * 3.85 + 0.08 * 1.6 + 0.02 * 1.2 = 0.537 ps
# so the run stops at 20 + 25 + 800 + 8 * 0.537 = 849.296 ps.
test reference-1.5 {the transient steps at most 0.25 ps and stops after the settling time} -body {
    lsearch -inline [deck_lines $fall_deck] tran*
} -result {tran 2.5e-13 8.493e-10 0 2.5e-13}

test reference-1.6 {the falling deck measures the driving point and every receiver in order} -body {
    set lines [deck_lines $fall_deck]
    list {*}[lsearch -all -inline $lines meas*] [lsearch -inline $lines echo*] [lsearch -inline $lines rusage*]
} -result {{meas tran delay_dp trig v(in) val=0.35 rise=1 targ v(n_drv_y) val=0.35 fall=1}\
    {meas tran slew_dp trig v(n_drv_y) val=0.63 fall=1 targ v(n_drv_y) val=0.07 fall=1}\
    {meas tran delay_1 trig v(in) val=0.35 rise=1 targ v(n_r1_a) val=0.35 fall=1}\
    {meas tran slew_1 trig v(n_r1_a) val=0.63 fall=1 targ v(n_r1_a) val=0.07 fall=1}\
    {meas tran delay_2 trig v(in) val=0.35 rise=1 targ v(n_r2_a2) val=0.35 fall=1}\
    {meas tran slew_2 trig v(n_r2_a2) val=0.63 fall=1 targ v(n_r2_a2) val=0.07 fall=1}\
    {echo "$&delay_dp $&slew_dp $&delay_1 $&slew_1 $&delay_2 $&slew_2" > ladder.txt}\
    {rusage totalcputime}}

test reference-1.7 {the rising deck ramps the input down with the pull-up's side input} -body {
    set lines [deck_lines $rise_deck]
    list [lsearch -inline $lines vin*] [lsearch -inline $lines xdriver*] [lindex [lsearch -all -inline $lines meas*] 5]
} -result {{vin in 0 pwl(0 0.7 20e-12 0.7 4.5e-11 0)} {xdriver 0 vdd vdd in n_drv_y NAND2x2_ASAP7_75t_L}\
    {meas tran slew_2 trig v(n_r2_a2) val=0.07 rise=1 targ v(n_r2_a2) val=0.63 rise=1}}

test reference-1.8 {a receiver that sides leaves out names the net} -body {
    lipole::deck::ladder $target $hand_net [dict remove $line_sides AOI22x1_ASAP7_75t_SL] $nand_arc fall 20e-12 $asap7
} -returnCodes error -result {net ladder_line, receiver r2: sides gives no levels for pin A2 of AOI22x1_ASAP7_75t_SL}

test reference-1.9 {nodes that differ in case or punctuation keep names of their own} -body {
    lipole::reference::node_names {driver {node a:b_1} receivers {r {node a_b:1}} caps {A:x 0.1 a:x 0.1}
        resistors {{a:b_1 A:x 1} {A:x a:x 1} {a:x a_b:1 1}}}
} -result {a:b_1 n_a_b_1 a_b:1 n_a_b_1_2 A:x n_a_x a:x n_a_x_2}

# Join the three cells' netlists into one, as signoff hands a bench
set cells {NAND2x2_ASAP7_75t_L INVx1_ASAP7_75t_R AOI22x1_ASAP7_75t_SL}
set joined [makeFile [join [lmap cell $cells {lipole::read_file [dict get [helpers::topology $cell] netlist]}] \n] \
    signoff_cells.sp]
set signoff [lipole::deck::signoff_target tt [lipole::kit::models_file tt] $joined [file join $work runs]]

test reference-1.10 {a signoff target includes its one netlist once and connects the cells alike} -body {
    set deck [lipole::deck::ladder $signoff $hand_net $line_sides $nand_arc fall 20e-12 $asap7]
    set lines [deck_lines $deck]
    list [lsearch -all -inline $lines .include*] \
        [expr {[lsearch -all -inline $lines x*] eq [lsearch -all -inline [deck_lines $fall_deck] x*]}]
} -result [list [list ".include [lipole::kit::models_file tt]" ".include $joined"] 1]

# Fixed loads and a lumped load

puts "reference.test: building the fixed-load and lumped decks of the hand-made line"

set fixed_deck [lipole::deck::ladder $target $hand_net $line_sides $nand_arc fall 20e-12 $asap7 {} \
    {r1 0.6e-15 r2 0.9e-15}]

test reference-1.11 {a fixed-load deck has its own name and places a capacitor at every receiver node} -body {
    set lines [deck_lines $fixed_deck]
    list [dict get $fixed_deck name] [lindex $lines 0] [lsearch -all -inline $lines .include*] \
        [lsearch -all -inline $lines x*] [lsearch -all -inline $lines cload*] [lsearch -all -inline $lines cfixed*]
} -result [list ladder_ladder_line_tt_fall_20ps_fixed {lipole ladder: net ladder_line at tt, NAND2x2_ASAP7_75t_L\
    A->Y on the fall edge of its output into fixed loads at r1 r2, input slew 20e-12 s} \
    [list ".include [lipole::kit::models_file tt]" ".include [lipole::build_dir netlists NAND2x2_ASAP7_75t_L.sp]"] \
    {{xdriver 0 vdd vdd in n_drv_y NAND2x2_ASAP7_75t_L}} {} {{cfixed_r1 n_r1_a 0 6e-16} {cfixed_r2 n_r2_a2 0 9e-16}}]

test reference-1.12 {a fixed-load deck keeps the ordinary deck's wire, input, length and measures} -body {
    set patterns {rwire* cwire* vin* tran* meas* echo*}
    lmap pattern $patterns {
        expr {[lsearch -all -inline [deck_lines $fixed_deck] $pattern] eq [lsearch -all -inline [deck_lines $fall_deck] $pattern]}
    }
} -result {1 1 1 1 1 1}

test reference-1.13 {a receiver without a load names the net and the instance} -body {
    lipole::deck::ladder $target $hand_net $line_sides $nand_arc fall 20e-12 $asap7 {} {r1 0.6e-15}
} -returnCodes error -result {net ladder_line: the loads give no capacitance for receiver r2}

test reference-1.14 {a load that is not a positive number names the net and the instance} -body {
    lipole::deck::ladder $target $hand_net $line_sides $nand_arc fall 20e-12 $asap7 {} {r1 0.6e-15 r2 0}
} -returnCodes error -result {net ladder_line: the load '0' of receiver r2 is not a positive number of F}

test reference-1.15 {a load for an instance that is not a receiver names the net and the instance} -body {
    lipole::deck::ladder $target $hand_net $line_sides $nand_arc fall 20e-12 $asap7 {} {r1 0.6e-15 r2 0.9e-15 r3 1e-15}
} -returnCodes error -result {net ladder_line: the loads name r3, which is not a receiver}

test reference-1.16 {a ladder item with loads that miss a receiver fails before any run} -body {
    lipole::reference::ladders $target [list [dict create network $hand_net sides $line_sides arc $nand_arc \
        edge fall slew 20e-12 thresholds $asap7 loads {r2 0.9e-15}]]
} -returnCodes error -result {net ladder_line: the loads give no capacitance for receiver r1}

set lumped [lipole::reference::lumped_network $hand_net 3.5]
set lumped_deck [lipole::deck::ladder $target $lumped $line_sides $nand_arc fall 20e-12 $asap7]

test reference-1.17 {the lumped network is the driver alone into one capacitance at its node} -body {
    set lumped
} -result {name ladder_line-lumped driver {instance drv cell NAND2x2_ASAP7_75t_L pin Y node drv:Y} receivers {}\
    caps {drv:Y 3.5} resistors {}}

# With no receiver the longest Elmore delay is 0, so the run stops at
# 20 + 25 + 800 = 845 ps.
test reference-1.18 {a lumped deck holds the driver and one capacitor and measures the driving point alone} -body {
    set lines [deck_lines $lumped_deck]
    list [dict get $lumped_deck name] [lindex $lines 0] [lsearch -all -inline $lines .include*] \
        [lsearch -all -inline $lines x*] [elements $lumped_deck rwire] [elements $lumped_deck cwire] \
        [lsearch -inline $lines tran*] {*}[lsearch -all -inline $lines meas*] [lsearch -inline $lines echo*]
} -result [list ladder_ladder_line_lumped_tt_fall_20ps {lipole ladder: net ladder_line-lumped at tt,\
    NAND2x2_ASAP7_75t_L A->Y on the fall edge of its output into a lumped load of 3.5 fF, input slew 20e-12 s} \
    [list ".include [lipole::kit::models_file tt]" ".include [lipole::build_dir netlists NAND2x2_ASAP7_75t_L.sp]"] \
    {{xdriver 0 vdd vdd in n_drv_y NAND2x2_ASAP7_75t_L}} {} {{cwire1 n_drv_y 0 3.5e-15}} \
    {tran 2.5e-13 8.45e-10 0 2.5e-13} \
    {meas tran delay_dp trig v(in) val=0.35 rise=1 targ v(n_drv_y) val=0.35 fall=1} \
    {meas tran slew_dp trig v(n_drv_y) val=0.63 fall=1 targ v(n_drv_y) val=0.07 fall=1} \
    {echo "$&delay_dp $&slew_dp" > ladder.txt}]

test reference-1.19 {a lumped load that is not a positive number names the net} -body {
    lipole::reference::lumped_network $hand_net -1
} -returnCodes error -result {net ladder_line: the lumped load '-1' is not a positive number of fF}

# Thresholds of the ladder deck

puts "reference.test: building the ladder decks of the hand-made line at made-up thresholds"

set unequal_fall [lipole::deck::ladder $target $hand_net $line_sides $nand_arc fall 20e-12 $unequal]
set unequal_rise [lipole::deck::ladder $target $hand_net $line_sides $nand_arc rise 20e-12 $unequal]

# The input rises for a falling output: its ramp is 20 / 0.5 / (0.8 - 0.2)
# = 66.667 ps long, so it ends at 86.667 ps and the run at
# 86.667 + 804.296 = 890.963 ps. Levels at 0.7 V: input 40% 0.28 V, output
# 55% 0.385 V, slew 75% 0.525 V and 25% 0.175 V.
test reference-1.20 {the falling deck ramps and measures at the falling output's own thresholds} -body {
    set lines [deck_lines $unequal_fall]
    list [lsearch -inline $lines vin*] [lsearch -inline $lines tran*] {*}[lrange [lsearch -all -inline $lines meas*] 0 1] \
        [lsearch -inline $lines {let slew_dp *}] [lsearch -inline $lines echo*]
} -result {{vin in 0 pwl(0 0 20e-12 0 8.667e-11 0.7)} {tran 2.5e-13 8.91e-10 0 2.5e-13}\
    {meas tran delay_dp trig v(in) val=0.28 rise=1 targ v(n_drv_y) val=0.385 fall=1}\
    {meas tran span_dp trig v(n_drv_y) val=0.525 fall=1 targ v(n_drv_y) val=0.175 fall=1}\
    {let slew_dp = 0.5 * span_dp}\
    {echo "$&delay_dp $&slew_dp $&delay_1 $&slew_1 $&delay_2 $&slew_2" > ladder.txt}}

# The input falls for a rising output: its ramp is 20 / 0.5 / (0.75 - 0.25)
# = 80 ps long. Levels: input 60% 0.42 V, output 45% 0.315 V, slew 20%
# 0.14 V and 80% 0.56 V.
test reference-1.21 {the rising deck ramps and measures at the rising output's own thresholds} -body {
    set lines [deck_lines $unequal_rise]
    list [lsearch -inline $lines vin*] [lsearch -inline $lines tran*] {*}[lrange [lsearch -all -inline $lines meas*] 4 5] \
        [lsearch -inline $lines {let slew_2 *}]
} -result {{vin in 0 pwl(0 0.7 20e-12 0.7 1e-10 0)} {tran 2.5e-13 9.043e-10 0 2.5e-13}\
    {meas tran delay_2 trig v(in) val=0.42 fall=1 targ v(n_r2_a2) val=0.315 rise=1}\
    {meas tran span_2 trig v(n_r2_a2) val=0.14 rise=1 targ v(n_r2_a2) val=0.56 rise=1}\
    {let slew_2 = 0.5 * span_2}}

test reference-1.22 {thresholds without a key name the key} -body {
    lipole::deck::ladder $target $hand_net $line_sides $nand_arc fall 20e-12 \
        [dict remove $unequal slew_upper_threshold_pct_fall]
} -returnCodes error -result {net ladder_line: the thresholds give no slew_upper_threshold_pct_fall}

test reference-1.23 {a threshold that is not a number names the key} -body {
    lipole::deck::ladder $target $hand_net $line_sides $nand_arc fall 20e-12 \
        [dict replace $unequal output_threshold_pct_fall half]
} -returnCodes error -result {net ladder_line: the threshold output_threshold_pct_fall is 'half', not a number}

test reference-1.24 {a ladder item without thresholds names the net} -body {
    lipole::reference::ladders $target [list [dict create network $hand_net sides $line_sides arc $nand_arc \
        edge fall slew 20e-12]]
} -returnCodes error -result {net ladder_line: the ladder item gives no thresholds}

# Receiver deck

puts "reference.test: building the receiver deck of NAND2x2_ASAP7_75t_L"

set nand [helpers::topology NAND2x2_ASAP7_75t_L]
set nand_sides {NAND2x2_ASAP7_75t_L {A {B 1} B {A 1}}}
set nand_deck [lipole::deck::receiver $target $nand $nand_sides {5e-12 80e-12} $asap7]

# Pins follow the cell's inputs (B, A); each pin has rise at 5 and 80 ps,
# then fall at 5 and 80 ps.
test reference-2.1 {the receiver deck holds one instance for each pin, edge and slew} -body {
    set lines [deck_lines $nand_deck]
    list [dict get $nand_deck name] [dict get $nand_deck outputs] \
        [llength [lsearch -all $lines {x[0-9]*}]] [llength [lsearch -all $lines cload_*]] \
        [lsearch -inline $lines {x1 *}] [lsearch -inline $lines {x5 *}] \
        [lsearch -inline $lines {vpin_1 *}] [lsearch -inline $lines {vpin_8 *}]
} -result {receiver_NAND2x2_ASAP7_75t_L_tt_5ps_80ps {receiver.txt 1} 8 8 {x1 0 vdd pin_1 vdd i1_y NAND2x2_ASAP7_75t_L}\
    {x5 0 vdd vdd pin_5 i5_y NAND2x2_ASAP7_75t_L} {vpin_1 pin_1 0 pwl(0 0 20e-12 0 2.625e-11 0.7)}\
    {vpin_8 pin_8 0 pwl(0 0.7 20e-12 0.7 1.2e-10 0)}}

# An 80 ps slew ramps over 100 ps: 50% at 70 ps and 90% at 110 ps.
test reference-2.2 {the receiver deck integrates each source's charge to 50% and on to 90%} -body {
    set lines [deck_lines $nand_deck]
    set pattern {^(vpin|meas tran q_low|meas tran q_high|let c_low|let c_high)_%d }
    list [lsearch -inline $lines tran*] {*}[lsearch -all -inline -regexp $lines [format $pattern 2]] \
        {*}[lsearch -all -inline -regexp $lines [format $pattern 7]]
} -result {{tran 6.25e-14 2.2e-10 0 6.25e-14} {vpin_2 pin_2 0 pwl(0 0 20e-12 0 1.2e-10 0.7)}\
    {meas tran q_low_2 integ i(vpin_2) from=20e-12 to=7e-11}\
    {meas tran q_high_2 integ i(vpin_2) from=7e-11 to=1.1e-10}\
    {let c_low_2 = -1 * q_low_2 / 0.35} {let c_high_2 = -1 * q_high_2 / 0.28}\
    {vpin_7 pin_7 0 pwl(0 0.7 20e-12 0.7 2.625e-11 0)}\
    {meas tran q_low_7 integ i(vpin_7) from=20e-12 to=2.3125e-11}\
    {meas tran q_high_7 integ i(vpin_7) from=2.3125e-11 to=2.5625e-11}\
    {let c_low_7 = 1 * q_low_7 / 0.35} {let c_high_7 = 1 * q_high_7 / 0.28}}

test reference-2.3 {a cell that sides leaves out is named} -body {
    lipole::deck::receiver $target $nand {INVx1_ASAP7_75t_R {A {}}} {5e-12} $asap7
} -returnCodes error -result {cell NAND2x2_ASAP7_75t_L: sides gives no pins}

puts "reference.test: building the receiver deck of INVx1_ASAP7_75t_R at made-up thresholds"

set inverter_deck [lipole::deck::receiver $target [helpers::topology INVx1_ASAP7_75t_R] {INVx1_ASAP7_75t_R {A {}}} \
    {20e-12} $unequal]

# Rising, the ramp is 20 / 0.5 / (0.8 - 0.2) = 66.667 ps: 40% at 46.667 ps
# and 80% at 73.333 ps, 0.28 V and 0.28 V moved. Falling, it is
# 20 / 0.5 / (0.75 - 0.25) = 80 ps: 60% at 52 ps and 25% at 80 ps, 0.28 V
# and 0.245 V moved. The step is a hundredth of the shorter ramp and the
# run stops 100 ps after the longer one.
test reference-2.4 {the receiver deck integrates to each edge's own input threshold and last slew threshold} -body {
    set lines [deck_lines $inverter_deck]
    list [lindex $lines 0] [lsearch -inline $lines tran*] {*}[lsearch -all -inline -regexp $lines {^(vpin|meas|let)}]
} -result {{lipole receiver capacitance: INVx1_ASAP7_75t_R at tt, charge into each input up to its input threshold\
    (40% rising, 60% falling) and on to its upper slew threshold, slews 20e-12 s, outputs loaded with 0.72e-15 F}\
    {tran 6.667e-13 2e-10 0 6.667e-13}\
    {vpin_1 pin_1 0 pwl(0 0 20e-12 0 8.66667e-11 0.7)} {vpin_2 pin_2 0 pwl(0 0.7 20e-12 0.7 1e-10 0)}\
    {meas tran q_low_1 integ i(vpin_1) from=20e-12 to=4.66667e-11}\
    {meas tran q_high_1 integ i(vpin_1) from=4.66667e-11 to=7.33333e-11}\
    {let c_low_1 = -1 * q_low_1 / 0.28} {let c_high_1 = -1 * q_high_1 / 0.28}\
    {meas tran q_low_2 integ i(vpin_2) from=20e-12 to=5.2e-11}\
    {meas tran q_high_2 integ i(vpin_2) from=5.2e-11 to=8e-11}\
    {let c_low_2 = 1 * q_low_2 / 0.28} {let c_high_2 = 1 * q_high_2 / 0.245}}

test reference-2.5 {receiver thresholds without a key name the key} -body {
    lipole::deck::receiver $target $nand $nand_sides {5e-12} [dict remove $asap7 input_threshold_pct_rise]
} -returnCodes error -result {cell NAND2x2_ASAP7_75t_L: the thresholds give no input_threshold_pct_rise}

test reference-2.6 {a receiver threshold that is not a number names the key} -body {
    lipole::deck::receiver $target $nand $nand_sides {5e-12} [dict replace $asap7 slew_derate_from_library one]
} -returnCodes error -result {cell NAND2x2_ASAP7_75t_L: the threshold slew_derate_from_library is 'one', not a number}

test reference-2.7 {receivers of a cell without thresholds name the cell} -body {
    lipole::reference::receivers $target NAND2x2_ASAP7_75t_L $nand_sides {5e-12} [dict create INVx1_ASAP7_75t_R $asap7]
} -returnCodes error -result {cell NAND2x2_ASAP7_75t_L: the thresholds give none for this cell}

# Readers

test reference-3.1 {a ladder row and its log read as delays, slews and the run time} -body {
    lipole::reference::read_ladder [case ladder_good.txt] [case ladder_log.txt] ladder_good r1
} -result {dp {delay 1.57323E-11 slew 2.04151E-11} sinks {r1 {delay 1.64282E-11 slew 2.09443E-11}} seconds 0.252}

test reference-3.2 {a ladder row with a measure missing names the deck} -body {
    lipole::reference::read_ladder [case ladder_short.txt] [case ladder_log.txt] ladder_short r1
} -returnCodes error -result "deck ladder_short: [case ladder_short.txt] holds 3 values in 1 rows, not the 4 of one row"

test reference-3.3 {a garbled ladder value names the deck and the quantity} -body {
    lipole::reference::read_ladder [case ladder_garbled.txt] [case ladder_log.txt] ladder_garbled r1
} -returnCodes error -result "deck ladder_garbled: [case ladder_garbled.txt] gives '1.64282E-1x' for the delay of r1,\
    not a positive number"

test reference-3.4 {a ladder value that reads failed names the deck} -body {
    lipole::reference::read_ladder [case ladder_failed.txt] [case ladder_log.txt] ladder_failed r1
} -returnCodes error -result "deck ladder_failed: [case ladder_failed.txt] gives 'failed' for the driving point's slew,\
    not a positive number"

test reference-3.5 {a log without the run time names the deck} -body {
    lipole::reference::read_ladder [case ladder_good.txt] [case ladder_no_time.txt] ladder_untimed r1
} -returnCodes error -result "deck ladder_untimed: log [case ladder_no_time.txt] gives no run time\
    (no 'Total elapsed time' line)"

test reference-3.6 {a missing ladder file names the deck} -body {
    lipole::reference::read_ladder [case ladder_absent.txt] [case ladder_log.txt] ladder_absent r1
} -returnCodes error -result "deck ladder_absent: [case ladder_absent.txt] is missing"

set inverter [helpers::topology INVx1_ASAP7_75t_R]

test reference-3.7 {a receiver row reads as capacitances for each edge in slew order} -body {
    lipole::reference::read_receiver [case receiver_good.txt] receiver_good $inverter A {5e-12 80e-12}
} -result {A {rise {{5e-12 4.32202E-16 4.70699E-16} {80e-12 4.69405E-16 8.30305E-16}}\
    fall {{5e-12 4.36877E-16 4.57967E-16} {80e-12 4.69639E-16 8.23176E-16}}}}

test reference-3.8 {a receiver row with a value missing names the deck} -body {
    lipole::reference::read_receiver [case receiver_short.txt] receiver_short $inverter A {5e-12 80e-12}
} -returnCodes error -result "deck receiver_short: [case receiver_short.txt] holds 7 values in 1 rows, not the 8 of one row"

test reference-3.9 {a garbled receiver value names the deck} -body {
    lipole::reference::read_receiver [case receiver_garbled.txt] receiver_garbled $inverter A {5e-12 80e-12}
} -returnCodes error -result "deck receiver_garbled: [case receiver_garbled.txt] gives '8.3O305E-16' for the\
    capacitance of A past its input threshold on the rise edge at 80e-12 s, not a positive number"

test reference-3.10 {a negative receiver capacitance names the deck} -body {
    lipole::reference::read_receiver [case receiver_negative.txt] receiver_negative $inverter A {5e-12 80e-12}
} -returnCodes error -result "deck receiver_negative: [case receiver_negative.txt] gives '-4.57967E-16' for the\
    capacitance of A past its input threshold on the fall edge at 5e-12 s, not a positive number"

# Runs

puts "reference.test: running the ladder of invx1_m2_10 at tt, 20 ps, on both edges"

set description [lipole::nets::read_net [file join $helpers::cases nets invx1_m2_10.tcl]]
set spef [file join $work invx1_m2_10.spef]
lipole::nets::write_spef [lipole::nets::tree $description [lipole::nets::layer_rc]] $spef
set network [lipole::nets::read_spef $spef]
set sides [lipole::netflow::sides INVx1_ASAP7_75t_R tt]
set items [lmap edge {fall rise} {
    dict create network $network sides $sides arc $inverter_arc edge $edge slew 20e-12 thresholds $asap7
}]

test reference-4.1 {the delays of invx1_m2_10 are positive and the driving point comes first} -body {
    set problems {}
    foreach result [lipole::reference::ladders $target $items] {
        set name [dict get $result name]
        set near [dict get $result dp delay]
        set far [dict get $result sinks r1 delay]
        puts [format "reference.test: %s: driving point %.3f ps, r1 %.3f ps, run %s s" \
            $name [expr {$near * 1e12}] [expr {$far * 1e12}] [dict get $result seconds]]
        if {!($near > 0.0 && $near < $far)} { lappend problems "$name: $near s, then $far s" }
    }
    set problems
} -result {}

# The inverter's input falls while the measures wait for a falling output.
test reference-4.2 {a measure that does not resolve fails the run and names the deck} -body {
    set swapped [dict create pin A pulldown {A 0} pullup {A 1}]
    lipole::reference::ladders $target [list [dict create network $network sides $sides arc $swapped \
        edge fall slew 20e-12 thresholds $asap7]]
} -returnCodes error -match glob -result {deck ladder_invx1_m2_10_tt_fall_20ps: error line in log *: Error: measure*}

# With no base, a hint of 8 ps gives a settling time of 12 ps, which ends
# the rising run before its sink passes 90% (about 45 ps after the ramp);
# doubled twice it is 48 ps, and the run gives the unhinted figures
test reference-4.4 {a ladder run too short for its hint runs again, doubled, and one that runs out of rounds fails} -body {
    set saved_base $lipole::reference::hint_base
    set saved_rounds $lipole::reference::hint_rounds
    set lipole::reference::hint_base 0.0
    set plain [lindex [lipole::reference::ladders $target [lrange $items 1 1]] 0]
    set hinted [lindex [lipole::reference::ladders $target [list [dict merge [lindex $items 1] {hint 8e-12}]]] 0]
    set lipole::reference::hint_rounds 1
    set code [catch {lipole::reference::ladders $target [list [dict merge [lindex $items 1] {hint 7e-12}]]} message]
    set lipole::reference::hint_base $saved_base
    set lipole::reference::hint_rounds $saved_rounds
    list [expr {abs([dict get $hinted sinks r1 slew] - [dict get $plain sinks r1 slew]) < 1e-14}] \
        $code [string match "deck ladder_invx1_m2_10_tt_rise_20ps: error line in log *" $message]
} -result {1 1 1}

puts "reference.test: running invx1_m2_10 at tt, falling at 20 ps, with a fixed load and as a lumped load"

# Stand r1 in by 0.455 fF, INVx1_ASAP7_75t_R A's capacitance up to its 50%
# point on a falling edge at 20 ps, and lump the wire and that load at the
# driver. The ordinary run is the falling one of reference-4.1, from the cache.
set pin_load 0.455e-15
set wire_fF [tcl::mathop::+ {*}[dict values [dict get $network caps]]]
set total_fF [expr {$wire_fF + $pin_load * 1e15}]
set ordinary_item [lindex $items 0]
set fixed_item [dict merge $ordinary_item [list loads [dict create r1 $pin_load]]]
set lumped_item [dict merge $ordinary_item [list network [lipole::reference::lumped_network $network $total_fF]]]
lassign [lipole::reference::ladders $target [list $ordinary_item $fixed_item $lumped_item]] ordinary fixed lumped_run
foreach result [list $ordinary $fixed] {
    puts [format "reference.test: %s: driving point %.3f ps, r1 %.3f ps, slew at r1 %.3f ps" [dict get $result name] \
        [expr {[dict get $result dp delay] * 1e12}] [expr {[dict get $result sinks r1 delay] * 1e12}] \
        [expr {[dict get $result sinks r1 slew] * 1e12}]]
}
puts [format "reference.test: %s (%.3f fF): driving point %.3f ps, slew %.3f ps" [dict get $lumped_run name] $total_fF \
    [expr {[dict get $lumped_run dp delay] * 1e12}] [expr {[dict get $lumped_run dp slew] * 1e12}]]

test reference-4.5 {the fixed-load run of invx1_m2_10 differs from the ordinary run's delays by less than 10%} -body {
    set problems {}
    foreach label {dp r1} path {{dp delay} {sinks r1 delay}} {
        set plain [dict get $ordinary {*}$path]
        set share [expr {abs([dict get $fixed {*}$path] - $plain) / $plain}]
        if {!($share > 0.0 && $share < 0.10)} { lappend problems "$label: [format %.4f $share]" }
    }
    list [dict get $fixed name] [dict keys [dict get $fixed sinks]] $problems
} -result {ladder_invx1_m2_10_tt_fall_20ps_fixed r1 {}}

test reference-4.6 {the driver into the lumped total of invx1_m2_10 is faster than the ladder's far end} -body {
    list [dict get $lumped_run name] [dict get $lumped_run sinks] \
        [expr {[dict get $lumped_run dp delay] < [dict get $ordinary sinks r1 delay]}]
} -result {ladder_invx1_m2_10_lumped_tt_fall_20ps {} 1}

puts "reference.test: running the receiver deck of INVx1_ASAP7_75t_R at tt, 5 and 80 ps"

# Charge into pin A on a rising ramp with 0.72 fF on Y, up to 50% and from
# 50% to 90%, in fF.
set probe {5e-12 {0.432 0.471} 80e-12 {0.469 0.830}}

test reference-4.3 {the receiver capacitances of INVx1 A are those of the probe within 5%} -body {
    set result [lipole::reference::receivers $target INVx1_ASAP7_75t_R $sides [dict keys $probe] \
        [dict create INVx1_ASAP7_75t_R $asap7]]
    set problems {}
    foreach point [dict get $result INVx1_ASAP7_75t_R A rise] {
        lassign $point slew low high
        puts [format "reference.test: INVx1 A rise at %g ps: %.3f fF to 50%%, %.3f fF from 50%% to 90%%" \
            [expr {$slew * 1e12}] [expr {$low * 1e15}] [expr {$high * 1e15}]]
        foreach value [list $low $high] hand [dict get $probe $slew] {
            if {[helpers::relative [expr {$value * 1e15}] $hand] > 0.05} { lappend problems "$slew: $value F, not $hand fF" }
        }
    }
    set problems
} -result {}

helpers::finish
