# Gate family tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require lipole
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
helpers::isolate gate

set cells {
    INVx1_ASAP7_75t_R NAND2x2_ASAP7_75t_L AOI22x1_ASAP7_75t_SL
    XOR2xp5_ASAP7_75t_R FAx1_ASAP7_75t_L BUFx8_ASAP7_75t_SL
}
set target [lipole::deck::kit_target tt]

# Find a cell's truth table, net levels and arcs, the six cells run together
proc cell_run {cell} {
    global cells target
    return [helpers::cell_run $target $cell $cells]
}

proc arc_stage {run arc} {
    return [lipole::logic::stage [dict get $run topology] $arc \
        [dict get $run truth] [dict get $run nets]]
}

# Read the stage file as a dict of cell, arc and {kind gate}
proc read_stages {path} {
    set stages {}
    set number 0
    foreach line [split [lipole::read_file $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} continue
        if {[llength $line] != 4 || [lindex $line 2] ni {single two-stage gated}} {
            error "line $number of $path is not a cell, an arc, a kind and a gate"
        }
        lassign $line cell arc kind gate
        if {[dict exists $stages $cell $arc]} {
            error "line $number of $path repeats $cell $arc"
        }
        dict set stages $cell $arc [list $kind $gate]
    }
    return $stages
}

# List missing, extra and differently classified arcs of a cell
proc stage_differences {cell expected} {
    set run [cell_run $cell]
    set found {}
    foreach arc [dict get $run arcs] {
        set stage [arc_stage $run $arc]
        dict set found [dict get $arc id] [list [dict get $stage kind] [dict get $stage gate]]
    }
    set problems {}
    dict for {id stage} $expected {
        if {![dict exists $found $id]} {
            lappend problems "missing $id"
        } elseif {[dict get $found $id] ne $stage} {
            lappend problems "$id is [dict get $found $id], not $stage"
        }
    }
    dict for {id stage} $found {
        if {![dict exists $expected $id]} { lappend problems "extra $id" }
    }
    return $problems
}

set stages [read_stages [file join $helpers::cases stages.txt]]

# Compare the stage of every arc with the hand list
set number 0
foreach cell $cells {
    test gate-1.[incr number] "$cell at tt matches its stages in the hand list" -body {
        stage_differences $cell [dict get $stages $cell]
    } -result {}
}

test gate-1.7 {the hand list covers exactly the six cells} -body {
    lsort [dict keys $stages]
} -result [lsort $cells]

# Hand-made inverter whose device nodes differ from its net names
set inverter {
    cell INVx1_hand ports {VSS VDD A Y} inputs A outputs Y internal {}
    devices {
        MN {d n_mn_d g n_mn_g s VSS b VSS model nmos_rvt}
        MP {d n_mp_d g n_mp_g s VDD b VDD model pmos_rvt}
    }
    terminals {Y {MN.d MP.d} A {MN.g MP.g} VSS MN.s VDD MP.s}
}
set inverter_table {{{A 0} {Y 1}} {{A 1} {Y 0}}}
set inverter_nets {{} {}}

# Switch levels of the hand inverter
test gate-2.1 {with the gate at 1 only the NMOS conducts, to VSS} -body {
    set levels {A 1 Y 0 VDD 1 VSS 0}
    list [lipole::logic::conducting $inverter $levels Y VSS] \
        [lipole::logic::conducting $inverter $levels Y VDD]
} -result {MN {}}

test gate-2.2 {with the gate at 0 only the PMOS conducts, to VDD} -body {
    set levels {A 0 Y 1 VDD 1 VSS 0}
    list [lipole::logic::conducting $inverter $levels Y VDD] \
        [lipole::logic::conducting $inverter $levels Y VSS]
} -result {MP {}}

test gate-2.3 {the inverter arc is a single stage on its input} -body {
    set arc [lindex [lipole::logic::arcs $inverter $inverter_table] 0]
    lipole::logic::stage $inverter $arc $inverter_table $inverter_nets
} -result {kind single gate A}

test gate-2.4 {an arc on which no gate net switches fails} -body {
    set arc {id A->Y pin A output Y when {} sense negative_unate pullup {A 1} pulldown {A 1}}
    lipole::logic::stage $inverter $arc $inverter_table $inverter_nets
} -returnCodes error -result {INVx1_hand A->Y: no single gate net switches the output ()}

# Hand-made AOI21 (Y = !(A | B & C)) with its B and C devices in series
set aoi21 {
    cell AOI21_hand ports {VSS VDD A B C Y} inputs {A B C} outputs Y internal {n1 n2}
    devices {
        MA {d n_ma_d g n_ma_g s VSS b VSS model nmos_rvt}
        MB {d n_mb_d g n_mb_g s n_mb_s b VSS model nmos_rvt}
        MC {d n_mc_d g n_mc_g s VSS b VSS model nmos_rvt}
        PA {d n_pa_d g n_pa_g s VDD b VDD model pmos_rvt}
        PB {d n_pb_d g n_pb_g s n_pb_s b VDD model pmos_rvt}
        PC {d n_pc_d g n_pc_g s n_pc_s b VDD model pmos_rvt}
    }
    terminals {
        Y {MA.d MB.d PB.d PC.d} A {MA.g PA.g} B {MB.g PB.g} C {MC.g PC.g}
        n1 {MB.s MC.d} n2 {PA.d PB.s PC.s} VSS {MA.s MC.s} VDD PA.s
    }
}

# MB and PC are on, but MC and PA are off and cut their branches, so neither
# carries current from Y to VSS.
test gate-2.5 {an on device on a branch that an off device cuts does not conduct} -body {
    lsort [lipole::logic::conducting $aoi21 {A 1 B 1 C 0 VDD 1 VSS 0} Y VSS]
} -result {MA}

# Hand-made NAND2 (Y = !(A & B)) with two NMOS on B in parallel above the one on A
set nand2 {
    cell NAND2_hand ports {VSS VDD A B Y} inputs {A B} outputs Y internal n1
    devices {
        MB1 {d n_mb1_d g n_mb1_g s n_mb1_s b VSS model nmos_rvt}
        MB2 {d n_mb2_d g n_mb2_g s n_mb2_s b VSS model nmos_rvt}
        MA {d n_ma_d g n_ma_g s VSS b VSS model nmos_rvt}
        PA {d n_pa_d g n_pa_g s VDD b VDD model pmos_rvt}
        PB {d n_pb_d g n_pb_g s VDD b VDD model pmos_rvt}
    }
    terminals {
        Y {MB1.d MB2.d PA.d PB.d} A {MA.g PA.g} B {MB1.g MB2.g PB.g}
        n1 {MB1.s MB2.s MA.d} VSS MA.s VDD {PA.s PB.s}
    }
}

# MB1 and MB2 are on and share n1, but MA is off and cuts their branch, so
# only PA carries current from Y to VDD.
test gate-2.6 {parallel on devices on a branch that an off device cuts do not conduct} -body {
    lsort [lipole::logic::conducting $nand2 {A 0 B 1 Y 1 n1 1 VDD 1 VSS 0} Y VDD]
} -result {PA}

# Take the hand-made dipoles and their one-element networks at the tt supply
set pullup_dipole [helpers::dipole pullup]
set pulldown_dipole [helpers::dipole pulldown]
set inverter_model [helpers::inverter_model]
set pullup [lipole::driver::network $inverter_model A->Y pullup]
set pulldown [lipole::driver::network $inverter_model A->Y pulldown]
set supply 0.70

# Build two copies of the hand pull-down in series, B above A
set series_tree [lipole::stack::tree [list \
    [dict create kind element nets {Y n1} gates B devices MB] \
    [dict create kind element nets {n1 VSS} gates A devices MA]] Y VSS]
set series_devices {}
foreach element [lipole::stack::leaves $series_tree] {
    dict set series_devices [lipole::stack::name $element] $pulldown_dipole
}
set series [list $series_tree $series_devices]

# Give a one-element network another dipole
proc with_dipole {network p} {
    set tree [lindex $network 0]
    return [list $tree [dict create [lipole::stack::name $tree] $p]]
}

# Build the stage current of two networks at each level of gate A
# The nets in moving follow the level and every other net keeps its held
# voltage. The pull-up's drives are the supply less the pull-down's.
proc stage_rows {up down levels {held {}} {moving A}} {
    global supply
    lassign $up up_tree up_devices
    lassign $down down_tree down_devices
    set rows {}
    foreach level $levels {
        set down_levels $held
        foreach net $moving { dict set down_levels $net $level }
        set up_levels [dict map {net volts} $down_levels { expr {$supply - $volts} }]
        set points {}
        for {set index 0} {$index <= 100} {incr index} {
            set vout [expr {$supply * $index / 100.0}]
            set source [lipole::stack::current $up_tree $up_devices $up_levels [expr {$supply - $vout}] 0.0]
            set sink [lipole::stack::current $down_tree $down_devices $down_levels $vout 0.0]
            lappend points [list $vout [expr {$source - $sink}]]
        }
        dict set rows $level $points
    }
    return $rows
}

# Add an amount to the current of one point
proc perturb {rows level index amount} {
    set points [dict get $rows $level]
    lassign [lindex $points $index] vout current
    lset points $index [list $vout [expr {$current + $amount}]]
    dict set rows $level $points
    return $rows
}

# Take the larger current at the two ends of a sweep
proc larger_end {points} {
    return [expr {max(abs([lindex $points 0 1]), abs([lindex $points end 1]))}]
}

# Work out one point of the inverting stage at 0.40 V by hand
# At an output of 0.35 V the pull-down sees 0.40 V on its gate and 0.35 V on
# its drain, and the pull-up 0.30 V and 0.35 V. The ends of the sweep give the
# saturated currents, the pull-up's at an output of 0 V and the pull-down's at
# 0.70 V. The error of the zeroed point is its whole stage current, taken as a
# share of the larger saturated current (pct) and of each network's own. The
# dipoles are evaluated here without the Vdsat_sim table that the composition
# reads, which moves the currents by about 1e-9 of their value.
set hand_current [expr {abs([lipole::dipole::current $pullup_dipole 0.30 0.35]
    - [lipole::dipole::current $pulldown_dipole 0.40 0.35])}]
set hand_rise [lipole::dipole::current $pullup_dipole 0.30 0.70]
set hand_fall [lipole::dipole::current $pulldown_dipole 0.40 0.70]
set hand_shares [lmap current [list [expr {max($hand_rise, $hand_fall)}] $hand_fall $hand_rise] {
    format %.2f [expr {100.0 * $hand_current / $current}]
}]

# Stage current of the composed networks
test gate-3.1 {rows made from the two networks give no error at either level} -body {
    set rows [stage_rows $pullup $pulldown {0.30 0.40}]
    lipole::proof::stage_composed $pullup $pulldown $supply $rows A {} 1
} -result {0.30 {pct 0.00 fall 0.00 rise 0.00 down 0.3000 up 0.4000} 0.40 {pct 0.00 fall 0.00 rise 0.00 down 0.4000 up 0.3000}}

# At 0.30 V the pull-up's saturated current is the larger, so pct and rise agree.
test gate-3.2 {one perturbed point gives its share of each saturated current} -body {
    set rows [stage_rows $pullup $pulldown {0.30 0.40}]
    set isat [larger_end [dict get $rows 0.30]]
    set fall [expr {abs([lindex [dict get $rows 0.30] end 1])}]
    set amount [expr {0.0375 * $isat}]
    set rows [perturb $rows 0.30 40 $amount]
    set errors [lipole::proof::stage_composed $pullup $pulldown $supply $rows A {} 1]
    list [dict get $errors 0.30 pct] [dict get $errors 0.30 rise] \
        [expr {[dict get $errors 0.30 fall] eq [format %.2f [expr {100.0 * $amount / $fall}]]}] \
        [dict get $errors 0.40 pct]
} -result {3.75 3.75 1 0.00}

# The currents follow the gate net under either flag, so only the recorded drives swap.
test gate-3.3 {the inverting flag swaps the drives of the two networks} -body {
    set rows [perturb [stage_rows $pullup $pulldown {0.30 0.40}] 0.30 40 1e-6]
    set inverting [lipole::proof::stage_composed $pullup $pulldown $supply $rows A {} 1]
    set following [lipole::proof::stage_composed $pullup $pulldown $supply $rows A {} 0]
    set shares [lmap errors [list $inverting $following] {
        dict map {level record} $errors { dict remove $record down up }
    }]
    list [dict get $inverting 0.30 down] [dict get $inverting 0.30 up] \
        [dict get $following 0.30 down] [dict get $following 0.30 up] \
        [expr {[lindex $shares 0] eq [lindex $shares 1]}] [expr {[dict get $following 0.30 pct] > 1.0}]
} -result {0.3000 0.4000 0.4000 0.3000 1 1}

test gate-3.4 {a zeroed point misses by the stage current worked out by hand} -body {
    set rows [stage_rows $pullup $pulldown 0.40]
    set rows [perturb $rows 0.40 50 [expr {-[lindex [dict get $rows 0.40] 50 1]}]]
    set record [dict get [lipole::proof::stage_composed $pullup $pulldown $supply $rows A {} 1] 0.40]
    lmap key {pct fall rise} { dict get $record $key }
} -result $hand_shares

test gate-3.5 {a level whose saturated currents are both zero fails} -body {
    set rows [stage_rows $pullup $pulldown 0.40]
    set points [dict get $rows 0.40]
    set rows [perturb $rows 0.40 0 [expr {-[lindex $points 0 1]}]]
    set rows [perturb $rows 0.40 100 [expr {-[lindex $points 100 1]}]]
    lipole::proof::stage_composed $pullup $pulldown $supply $rows A {} 1
} -returnCodes error -result {no stage current at gate level 0.40 V}

# A negative k puts every drive above vt outside the domain, and a vt of
# 0.35 V leaves the 0.30 V level in cutoff, which is inside it.
test gate-3.6 {a pull-down outside its domain counts 100.00 at that level only} -body {
    set outside [with_dipole $pulldown [dict replace $pulldown_dipole k -1e-3 vt 0.35]]
    set rows [stage_rows $pullup $pulldown {0.30 0.40}]
    set errors [lipole::proof::stage_composed $pullup $outside $supply $rows A {} 1]
    list [dict get $errors 0.40 pct] [dict get $errors 0.40 fall] [dict get $errors 0.40 rise] \
        [expr {[dict get $errors 0.30 pct] < 100.0}]
} -result {100.00 100.00 100.00 1}

# At a gate level of 0 V the pull-down is cut off and carries no current.
test gate-3.7 {a level with the pull-down cut off has no fall share} -body {
    lipole::proof::stage_composed $pullup $pulldown $supply [stage_rows $pullup $pulldown 0.00] A {} 1
} -result {0.00 {pct 0.00 fall {} rise 0.00 down 0.0000 up 0.7000}}

# Rows in which B follows the level as well carry about half the pull-down
# current at 0.40 V, so a stage that moved B would match them instead.
test gate-3.8 {a series pull-down moves only the stage's gate and holds the other at the supply} -body {
    set held [dict create B $supply]
    set rows [stage_rows $pullup $series {0.40 0.55} $held]
    set moved [stage_rows $pullup $series {0.40 0.55} $held {A B}]
    set errors [lipole::proof::stage_composed $pullup $series $supply $rows A $held 1]
    set missed [lipole::proof::stage_composed $pullup $series $supply $moved A $held 1]
    list [dict get $errors 0.40 pct] [dict get $errors 0.55 pct] \
        [dict get $errors 0.40 down] [dict get $errors 0.40 up] \
        [expr {[dict get $missed 0.40 fall] > 10.0}] [expr {[dict get $missed 0.55 fall] > 10.0}]
} -result {0.00 0.00 0.4000 0.3000 1 1}

test gate-3.9 {a held dict that leaves out gate net B fails and names it} -body {
    set rows [stage_rows $pullup $series 0.40 [dict create B $supply]]
    lipole::proof::stage_composed $pullup $series $supply $rows A {} 1
} -returnCodes error -result {no gate level for net B}

# Build one level's record of an inverting stage at 0.70 V
proc level_record {level fall rise {down {}}} {
    if {$down eq {}} { set down $level }
    set up [expr {0.70 - $down}]
    return [dict create pct [expr {max($fall, $rise)}] fall $fall rise $rise \
        down [format %.4f $down] up [format %.4f $up]]
}

# Worst stage error from the start drive
# The values are chosen so that string order and numeric order disagree.
test gate-4.1 {unequal errors in both orders give the same worst level} -body {
    set errors [dict create 0.45 [level_record 0.45 9.50 2.75] 0.50 [level_record 0.50 10.25 9.50] \
        0.55 [level_record 0.55 2.75 10.25]]
    set reversed [dict create 0.55 [dict get $errors 0.55] 0.50 [dict get $errors 0.50] \
        0.45 [dict get $errors 0.45]]
    list [lipole::proof::stage_worst $errors {fall 0.0 rise 0.0}] \
        [lipole::proof::stage_worst $reversed {fall 0.0 rise 0.0}]
} -result {{fall {10.25 0.50} rise {10.25 0.55}} {fall {10.25 0.50} rise {10.25 0.55}}}

# Against a fall start of 0.45 V the pull-down drives 0.4499 V at 0.44 and
# 0.4500 V at 0.45, and against a rise start of 0.25 V the pull-up drives
# 0.2499 V at 0.46 and 0.2500 V at 0.45. Each level left out carries the
# larger error of its edge, so counting it would show.
test gate-4.2 {a drive just below the start is left out and one at the start counted} -body {
    set errors [dict create \
        0.44 [level_record 0.44 50.00 1.00 0.4499] \
        0.45 [level_record 0.45 3.00 2.00 0.4500] \
        0.46 [level_record 0.46 1.00 40.00 0.4501]]
    lipole::proof::stage_worst $errors {fall 0.45 rise 0.25}
} -result {fall {3.00 0.45} rise {2.00 0.45}}

# A level without a share of its edge is passed over
test gate-4.3 {a level with an empty share is left out} -body {
    set errors [dict create 0.00 {pct 0.00 fall {} rise 5.00 down 0.0000 up 0.7000} \
        0.70 {pct 1.00 fall 1.00 rise {} down 0.7000 up 0.0000}]
    lipole::proof::stage_worst $errors {fall 0.0 rise 0.0}
} -result {fall {1.00 0.70} rise {5.00 0.00}}

test gate-4.4 {an empty set fails} -body {
    lipole::proof::stage_worst {} {fall 0.45 rise 0.25}
} -returnCodes error -result {no values to pick the worst from}

test gate-4.5 {a set whose drives all lie below the start fails} -body {
    lipole::proof::stage_worst [dict create 0.40 [level_record 0.40 1.00 1.00]] {fall 0.45 rise 0.45}
} -returnCodes error -result {no values to pick the worst from}

# Read gate family files
test gate-5.1 {a garbled file fails} -body {
    lipole::proof::read_gate [file join $helpers::cases gate_garbled.txt] 0.30
} -returnCodes error -match glob \
    -result {unparsed line 5 of *gate_garbled.txt: *1.4000O000e-02*}

test gate-5.2 {a file without one of the levels fails} -body {
    set path [file join $helpers::cases gate_missing_level.txt]
    lipole::proof::read_gate $path {0.60 0.65 0.70}
} -returnCodes error \
    -result "[file join $helpers::cases gate_missing_level.txt]: no full sweep at gate level 0.65 V"

test gate-5.3 {the same file gives a full sweep at each level it holds} -body {
    set path [file join $helpers::cases gate_missing_level.txt]
    set rows [lipole::proof::read_gate $path {0.60 0.70}]
    list [dict keys $rows] [llength [dict get $rows 0.60]] [llength [dict get $rows 0.70]]
} -result {{0.60 0.70} 101 101}

# Gate levels of each corner
test gate-6.1 {tt steps from 0.00 V to 0.70 V by 50 mV} -body {
    set levels [lipole::deck::gate_levels tt]
    list [llength $levels] $levels
} -result {15 {0.00 0.05 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70}}

test gate-6.2 {ss starts at 0.00 V and ends at its supply after 0.60 V} -body {
    set levels [lipole::deck::gate_levels ss]
    list [llength $levels] [lindex $levels 0] [lrange $levels end-1 end]
} -result {14 0.00 {0.60 0.63}}

test gate-6.3 {ff starts at 0.00 V and ends at its supply after 0.75 V} -body {
    set levels [lipole::deck::gate_levels ff]
    list [llength $levels] [lindex $levels 0] [lrange $levels end-1 end]
} -result {17 0.00 {0.75 0.77}}

# Expose net 4 of BUFx8
test gate-7.1 {the exposed copy ends its ports with the node of the net's first terminal} -body {
    set topology [helpers::topology BUFx8_ASAP7_75t_SL]
    lassign [lipole::kit::expose $topology 4 [lipole::logic::net_node $topology 4]] path name
    set lines [split [lipole::read_file $path] \n]
    set exposed [lsearch -inline -regexp $lines {^\.subckt BUFx8_ASAP7_75t_SL_gate_4 }]
    set plain [lsearch -all -regexp $lines {^\.subckt BUFx8_ASAP7_75t_SL }]
    list $name [regexp -all -inline {\S+} $exposed] [llength $plain]
} -result {BUFx8_ASAP7_75t_SL_gate_4 {.subckt BUFx8_ASAP7_75t_SL_gate_4 VSS VDD A Y N_M0_d} 0}

test gate-7.2 {the gate deck of A->Y includes the exposed copy and instantiates it} -body {
    set run [cell_run BUFx8_ASAP7_75t_SL]
    set arc [lindex [dict get $run arcs] 0]
    set deck [lipole::deck::gate $target [dict get $run topology] $arc [arc_stage $run $arc]]
    set lines [split [dict get $deck text] \n]
    set exposed [lipole::build_dir netlists BUFx8_ASAP7_75t_SL_gate_4.sp]
    set plain [lipole::build_dir netlists BUFx8_ASAP7_75t_SL.sp]
    list [expr {".include $exposed" in $lines}] [expr {".include $plain" in $lines}] \
        [lsearch -inline $lines xdut*]
} -result {1 0 {xdut 0 vdd 0 out gate BUFx8_ASAP7_75t_SL_gate_4}}

# BUFx8 A->Y is two-stage, so A is one of the other inputs, 0 at the pull-down
# vector and 1 at the pull-up's.
test gate-7.3 {the pull-up gate deck of A->Y ties the other inputs to the pull-up vector} -body {
    set run [cell_run BUFx8_ASAP7_75t_SL]
    set arc [lindex [dict get $run arcs] 0]
    set deck [lipole::deck::gate $target [dict get $run topology] $arc [arc_stage $run $arc] pullup]
    set lines [split [dict get $deck text] \n]
    list [dict get $arc pulldown] [dict get $arc pullup] [lsearch -inline $lines xdut*]
} -result {{A 0} {A 1} {xdut 0 vdd vdd out gate BUFx8_ASAP7_75t_SL_gate_4}}

# The deck name is made safe for a file name, so its -pullup ends as _pullup.
test gate-7.4 {the name and title of each gate deck give the vector that holds the other inputs} -body {
    set run [cell_run BUFx8_ASAP7_75t_SL]
    set arc [lindex [dict get $run arcs] 0]
    set stage [arc_stage $run $arc]
    lmap held {{} pulldown pullup} {
        set deck [lipole::deck::gate $target [dict get $run topology] $arc $stage {*}$held]
        list [dict get $deck name] [lindex [split [dict get $deck text] \n] 0]
    }
} -result {{gate_BUFx8_ASAP7_75t_SL_tt_A_Y_pulldown {lipole gate family: BUFx8_ASAP7_75t_SL A->Y at tt, gate on 4, other inputs at the pulldown vector}} {gate_BUFx8_ASAP7_75t_SL_tt_A_Y_pulldown {lipole gate family: BUFx8_ASAP7_75t_SL A->Y at tt, gate on 4, other inputs at the pulldown vector}} {gate_BUFx8_ASAP7_75t_SL_tt_A_Y_pullup {lipole gate family: BUFx8_ASAP7_75t_SL A->Y at tt, gate on 4, other inputs at the pullup vector}}}

# Series structure of each network
test gate-8.1 {the hand inverter has no stack in either network} -body {
    set arc [lindex [lipole::logic::arcs $inverter $inverter_table] 0]
    lipole::logic::structure $inverter $arc $inverter_table $inverter_nets
} -result {pulldown 0 pullup 0}

# INVx1 joins Y to each rail through one device
test gate-8.2 {INVx1_ASAP7_75t_R A->Y has no stack in either network} -body {
    set run [cell_run INVx1_ASAP7_75t_R]
    set arc [lindex [dict get $run arcs] 0]
    list [dict get $arc id] \
        [lipole::logic::structure [dict get $run topology] $arc [dict get $run truth] [dict get $run nets]]
} -result {A->Y {pulldown 0 pullup 0}}

# Find the structure of every arc of a cell
proc structures {cell} {
    set run [cell_run $cell]
    set found {}
    foreach arc [dict get $run arcs] {
        dict set found [dict get $arc id] [lipole::logic::structure [dict get $run topology] $arc \
            [dict get $run truth] [dict get $run nets]]
    }
    return [helpers::sorted $found]
}

# NAND2x2 reaches VSS through an NMOS on B in series with one on A
test gate-8.3 {NAND2x2_ASAP7_75t_L has a series pull-down on both arcs} -body {
    dict map {id structure} [structures NAND2x2_ASAP7_75t_L] { dict get $structure pulldown }
} -result {A->Y/B 1 B->Y/A 1}

# Every PMOS of NAND2x2 joins Y to VDD on its own
test gate-8.4 {NAND2x2_ASAP7_75t_L has a single-device pull-up on both arcs} -body {
    dict map {id structure} [structures NAND2x2_ASAP7_75t_L] { dict get $structure pullup }
} -result {A->Y/B 0 B->Y/A 0}

helpers::finish
