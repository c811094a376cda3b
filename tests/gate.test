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
set topologies {}
set runs {}
set warmed 0

# Prepare a cell once and keep its topology
proc topology {cell} {
    global topologies
    if {![dict exists $topologies $cell]} {
        dict set topologies $cell [lipole::kit::prepare $cell]
    }
    return [dict get $topologies $cell]
}

# Run the logic and net decks of every cell in one batch
# The decks are built as truth and nets build them, so that those two then
# find every run in this file's cache instead of running the cells one by one.
proc warm_cache {} {
    global cells target warmed
    set decks {}
    foreach cell $cells {
        set topology [topology $cell]
        set vectors [lipole::logic::vectors [dict get $topology inputs]]
        lappend decks [lipole::deck::logic $target $topology $vectors]
        set internal [dict get $topology internal]
        if {[llength $internal]} {
            set nodes [lmap net $internal {lipole::logic::net_node $topology $net}]
            lappend decks [lipole::deck::logic $target $topology $vectors $nodes]
        }
    }
    puts "gate.test: running [llength $decks] logic decks of [llength $cells] cells at tt"
    lipole::run::batch $decks [dict get $target runs]
    set warmed 1
}

# Find a cell's truth table, net levels and arcs once, as the flow does
proc cell_run {cell} {
    global runs target warmed
    if {!$warmed} { warm_cache }
    if {![dict exists $runs $cell]} {
        set topology [topology $cell]
        set truth [lipole::logic::truth $target $topology]
        set nets [lipole::logic::nets $target $topology]
        dict set runs $cell [dict create topology $topology truth $truth nets $nets \
            arcs [lipole::logic::arcs $topology $truth]]
    }
    return [dict get $runs $cell]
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

# Take the hand-made dipoles at the tt supply
set pullup [helpers::dipole pullup]
set pulldown [helpers::dipole pulldown]
set supply 0.70

# Build the stage current of both dipoles at each gate level
proc stage_rows {levels inverting} {
    global pullup pulldown supply
    set rows {}
    foreach level $levels {
        set down_gate [expr {$inverting ? $level : $supply - $level}]
        set up_gate [expr {$supply - $down_gate}]
        set points {}
        for {set index 0} {$index <= 100} {incr index} {
            set vout [expr {$supply * $index / 100.0}]
            set source [lipole::dipole::current $pullup $up_gate [expr {$supply - $vout}]]
            set sink [lipole::dipole::current $pulldown $down_gate $vout]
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
# 0.70 V.
set hand_current [expr {[lipole::dipole::current $pullup 0.30 0.35]
    - [lipole::dipole::current $pulldown 0.40 0.35]}]
set hand_isat [expr {max([lipole::dipole::current $pullup 0.30 0.70],
    [lipole::dipole::current $pulldown 0.40 0.70])}]
set hand_pct [format %.2f [expr {100.0 * abs($hand_current) / $hand_isat}]]

# Stage current against the two dipoles
test gate-3.1 {rows made from the two dipoles give no error at either level} -body {
    lipole::proof::stage $pullup $pulldown $supply [stage_rows {0.30 0.40} 1] 1
} -result {0.30 0.00 0.40 0.00}

test gate-3.2 {one perturbed point gives its share of the larger saturated current} -body {
    set rows [stage_rows {0.30 0.40} 1]
    set isat [larger_end [dict get $rows 0.30]]
    set amount [expr {0.0375 * $isat}]
    set rows [perturb $rows 0.30 40 $amount]
    set errors [lipole::proof::stage $pullup $pulldown $supply $rows 1]
    list [dict get $errors 0.30] \
        [expr {abs([dict get $errors 0.30] - 100.0 * $amount / $isat) < 1e-9}] \
        [dict get $errors 0.40]
} -result {3.75 1 0.00}

test gate-3.3 {the inverting flag swaps the drives of the two dipoles} -body {
    set following [stage_rows {0.30 0.40} 0]
    set inverting [stage_rows {0.30 0.40} 1]
    set crossed [lipole::proof::stage $pullup $pulldown $supply $following 1]
    set reversed [lipole::proof::stage $pullup $pulldown $supply $inverting 0]
    list [lipole::proof::stage $pullup $pulldown $supply $following 0] \
        [expr {[dict get $crossed 0.40] > 1.0}] [expr {[dict get $reversed 0.40] > 1.0}]
} -result {{0.30 0.00 0.40 0.00} 1 1}

test gate-3.4 {a zeroed point misses by the stage current worked out by hand} -body {
    set rows [stage_rows 0.40 1]
    set rows [perturb $rows 0.40 50 [expr {-[lindex [dict get $rows 0.40] 50 1]}]]
    lipole::proof::stage $pullup $pulldown $supply $rows 1
} -result [list 0.40 $hand_pct]

test gate-3.5 {a level whose saturated currents are both zero fails} -body {
    set rows [stage_rows 0.40 1]
    set points [dict get $rows 0.40]
    set rows [perturb $rows 0.40 0 [expr {-[lindex $points 0 1]}]]
    set rows [perturb $rows 0.40 100 [expr {-[lindex $points 100 1]}]]
    lipole::proof::stage $pullup $pulldown $supply $rows 1
} -returnCodes error -result {no stage current at gate level 0.40 V}

# A negative k puts every drive above vt outside the domain, and a vt of
# 0.35 V leaves the 0.30 V level in cutoff, which is inside it.
test gate-3.6 {a pull-down outside its domain counts 100.00 at that level only} -body {
    set outside [dict replace $pulldown k -1e-3 vt 0.35]
    set rows [stage_rows {0.30 0.40} 1]
    set errors [lipole::proof::stage $pullup $outside $supply $rows 1]
    list [dict get $errors 0.40] [expr {[dict get $errors 0.30] < 100.0}]
} -result {100.00 1}

# Worst stage error within the budget
# The values are chosen so that string order and numeric order disagree.
test gate-4.1 {unequal errors in both orders give the same worst level} -body {
    list [lipole::proof::stage_worst {0.45 9.50 0.50 10.25 0.70 2.75} tt] \
        [lipole::proof::stage_worst {0.70 2.75 0.50 10.25 0.45 9.50} tt]
} -result {{10.25 0.50} {10.25 0.50}}

test gate-4.2 {at tt 0.40 V is left out and 0.45 V is counted} -body {
    lipole::proof::stage_worst {0.40 50.00 0.45 3.00 0.70 1.00} tt
} -result {3.00 0.45}

test gate-4.3 {an empty dict fails} -body {
    lipole::proof::stage_worst {} tt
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
test gate-6.1 {tt steps from 0.30 V to 0.70 V by 50 mV} -body {
    set levels [lipole::deck::gate_levels tt]
    list [llength $levels] $levels
} -result {9 {0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70}}

test gate-6.2 {ss ends at its supply after 0.60 V} -body {
    lrange [lipole::deck::gate_levels ss] end-1 end
} -result {0.60 0.63}

test gate-6.3 {ff ends at its supply after 0.75 V} -body {
    lrange [lipole::deck::gate_levels ff] end-1 end
} -result {0.75 0.77}

# Expose net 4 of BUFx8
test gate-7.1 {the exposed copy ends its ports with the node of the net's first terminal} -body {
    set topology [topology BUFx8_ASAP7_75t_SL]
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

helpers::finish
