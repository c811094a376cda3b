# Stack structure and composition tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require lipole
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
helpers::isolate stack

set target [lipole::deck::kit_target tt]
set pulldown [helpers::dipole pulldown]

# Vdsat_sim table
# The hand pull-down with r1 2.2 keeps a saturation slope A1/u^r1 above the
# resistive slope of Rd at small drives, so its Vdsat_sim never drops to 0
# and all 161 ratios differ. With r1 1.5 the lowest 61 ratios are all 0.
set steep [dict replace $pulldown r1 2.2]
set table [lipole::stack::table $steep]

test stack-1.1 {every ratio of the table has a value of its own} -body {
    lassign $table logs ratios
    list [llength $ratios] [llength [lsort -unique -real $ratios]]
} -result {161 161}

# Grid of the table: u = 1e-6 V * exp(h i), h = ln(1.5 / 1e-6) / 160 = 0.088881
#   0.30 V lies at i = ln(0.30 / 1e-6) / h = 141.89, between 0.2771 V and 0.3029 V
#   1.45 V lies at i = 159.62, in the last interval from 1.3724 V to 1.5 V
# Linear interpolation in log u misses the ratio by at most h^2/8 |r''|. The
# second difference of the last three ratios (0.61443, 0.59723, 0.57947) gives
# |r''| = 5.77e-4 / h^2 = 0.0730, so the last interval misses by at most 7.2e-5
# on a ratio of 0.586, which is 1.2e-4 of the value. Near 0.30 V the bound is
# 5.3e-5. Both points must agree with the bisection within 2e-4.
test stack-1.2 {the table off the grid and in its last interval agrees with the bisection} -body {
    lmap u {0.30 1.45} {
        set tabled [lipole::stack::table_vdsat $table $u]
        set bisected [lipole::dipole::vdsat_bisection $steep $u]
        expr {[helpers::relative $tabled $bisected] < 2e-4}
    }
} -result {1 1}

test stack-1.3 {the saturation point reads the table when given one} -body {
    set point [lipole::dipole::saturation $steep 0.70 $table]
    expr {[dict get $point vdsat] == [lipole::stack::table_vdsat $table [dict get $point u]]}
} -result 1

# 1.6 V lies at i = 160.73, past the last grid point
test stack-1.4 {a drive beyond the table fails} -body {
    lipole::stack::table_vdsat $table 1.6
} -returnCodes error -result {drive 1.6 V lies beyond the Vdsat_sim table}

# Each dipole keeps its last saturation point, so an element at a kept, a
# new and a reversed drive must give exactly the dipole's own current.
test stack-1.5 {element_current gives exactly the dipole's current through its table} -body {
    lmap {vg vd} {0.70 0.30 0.70 0.10 0.50 0.30 0.70 -0.20 0.20 0.30 0.70 0.0} {
        if {$vd < 0.0} {
            set expected [expr {-[lipole::dipole::current $steep [expr {$vg - $vd}] [expr {-$vd}] $table]}]
        } else {
            set expected [lipole::dipole::current $steep $vg $vd $table]
        }
        expr {[lipole::stack::element_current $steep $vg $vd] == $expected}
    }
} -result {1 1 1 1 1 1}

# Series composition of linear resistors
# Each device stands in as vd / R, with R in ohms from its parameters. The
# solve hints are cleared so that every solve starts from the middle of its
# bracket, whatever ran before.
proc use_resistors {} {
    rename lipole::stack::element_current lipole::stack::dipole_current
    proc lipole::stack::element_current {p vg vd} {
        return [expr {$vd / [dict get $p R]}]
    }
    array unset lipole::stack::hints *
}

proc use_dipoles {} {
    rename lipole::stack::element_current {}
    rename lipole::stack::dipole_current lipole::stack::element_current
    array unset lipole::stack::hints *
}

# Build an oriented tree from elements given as {gate net net}
proc hand_tree {elements output rail} {
    set parts [lmap element $elements {
        lassign $element gate first second
        dict create kind element nets [lsort [list $first $second]] gates $gate devices M$gate
    }]
    return [lipole::stack::tree $parts $output $rail]
}

set gates_on {A 0.70 B 0.70 C 0.70}
set pair [hand_tree {{A Y n1} {B n1 VSS}} Y VSS]
set pair_devices {A:Y-n1 {R 1000} B:n1-VSS {R 3000}}

# 1 kohm from Y to n1 and 3 kohm from n1 to VSS at 0.70 V:
#   I = 0.70 / 4000 = 1.750e-4 A
#   V(n1) = 0.70 * 3000 / 4000 = 0.5250 V
test stack-2.1 {a two-element chain gives the node voltage and current of its resistors} -setup {
    use_resistors
} -body {
    lassign [lipole::stack::leaves $pair] first second
    lassign [lipole::stack::solve_node $first [list $second] $pair_devices $gates_on 0.70 0.0] node current
    list [format %.4f $node] [format %.4e $current] \
        [format %.4e [lipole::stack::current $pair $pair_devices $gates_on 0.70 0.0]]
} -cleanup {
    use_dipoles
} -result {0.5250 1.7500e-04 1.7500e-04}

# 1, 2 and 4 kohm from Y through n1 and n2 to VSS at 0.70 V:
#   I = 0.70 / 7000 = 1.000e-4 A
#   V(n1) = 0.70 - 1000 * 1.000e-4 = 0.6000 V
#   V(n2) = 0.6000 - 2000 * 1.000e-4 = 0.4000 V
test stack-2.2 {a three-element chain gives both node voltages and the current} -setup {
    use_resistors
} -body {
    set chain [hand_tree {{A Y n1} {B n1 n2} {C n2 VSS}} Y VSS]
    set devices {A:Y-n1 {R 1000} B:n1-n2 {R 2000} C:n2-VSS {R 4000}}
    lassign [lipole::stack::leaves $chain] first second third
    lassign [lipole::stack::solve_node $first [list $second $third] $devices $gates_on 0.70 0.0] upper current
    lassign [lipole::stack::solve_node $second [list $third] $devices $gates_on $upper 0.0] lower
    list [format %.4f $upper] [format %.4f $lower] [format %.4e $current]
} -cleanup {
    use_dipoles
} -result {0.6000 0.4000 1.0000e-04}

# 1 kohm and 3 kohm side by side from Y to VSS at 0.70 V:
#   I = 0.70 / 1000 + 0.70 / 3000 = 7.000e-4 + 2.333e-4 = 9.333e-4 A
test stack-2.3 {a parallel pair adds the currents of its resistors} -setup {
    use_resistors
} -body {
    set parallel [hand_tree {{A Y VSS} {B Y VSS}} Y VSS]
    list [dict get $parallel kind] [format %.4e [lipole::stack::current $parallel \
        {A:Y-VSS {R 1000} B:Y-VSS {R 3000}} $gates_on 0.70 0.0]]
} -cleanup {
    use_dipoles
} -result {parallel 9.3333e-04}

# Limit the solve to one Newton step
# A solve stops once a step moves the node by less than 1 nV. On the pair, the
# first (difference) step lands on 0.5250 V from the start at 0.35 V, so only
# a second step can show that the node has settled, and a limit of one step
# ends the solve first.
test stack-2.4 {a solve that needs more steps than the limit gives an empty result} -setup {
    use_resistors
    set steps $lipole::stack::newton_steps
    set lipole::stack::newton_steps 1
} -body {
    lipole::stack::current $pair $pair_devices $gates_on 0.70 0.0
} -cleanup {
    set lipole::stack::newton_steps $steps
    use_dipoles
} -result {}

# Build the supply families of a resistor at every proof and near supply
proc resistor_curves {ohms} {
    set curves {}
    foreach supply [concat [lipole::proof::proof_supplies tt] [lipole::corner tt near]] {
        set points {}
        for {set index 0} {$index <= 100} {incr index} {
            set vd [expr {$supply * $index / 100.0}]
            lappend points [list $vd [expr {$vd / $ohms}]]
        }
        dict set curves [format %.2f $supply] $points
    }
    return $curves
}

# The pair is exactly 4 kohm, so with the usual limit it misses by nothing.
# With one step every point but Vd = 0, which needs no solve, is a miss of
# 100%, and the first of them is the second point of the lowest supply.
test stack-2.5 {the composed proof counts a solve that reaches its limit as a 100% miss} -setup {
    use_resistors
    set steps $lipole::stack::newton_steps
} -body {
    set curves [resistor_curves 4000]
    set found [lipole::proof::composed $pair $pair_devices tt $curves]
    set usual [list [dict get $found worst_pct] [dict get $found near_pct]]
    set lipole::stack::newton_steps 1
    set found [lipole::proof::composed $pair $pair_devices tt $curves]
    list $usual [dict get $found worst_pct] [dict get $found worst_at] \
        [lsort -unique [dict values [dict get $found supplies]]] [dict get $found near_pct]
} -cleanup {
    set lipole::stack::newton_steps $steps
    use_dipoles
} -result {{0.00 {0.35 0.00 0.40 0.00}} 100.00 {0.45 0.0045} 100.00 {0.35 100.00 0.40 100.00}}

# Composition of the hand pull-down dipole
set dipole_pair [hand_tree {{B Y n1} {A n1 VSS}} Y VSS]
set dipole_devices [dict create B:Y-n1 $pulldown A:n1-VSS $pulldown]

test stack-3.1 {a drain at the rail gives exactly 0 on the pair and on one element} -body {
    set single [lindex [lipole::stack::leaves $dipole_pair] 0]
    list [lipole::stack::current $dipole_pair $dipole_devices $gates_on 0.0 0.0] \
        [lipole::stack::current $single $dipole_devices $gates_on 0.0 0.0]
} -result {0.0 0.0}

# A gate at 0 V is 0.28 V below vt, which cuts the device off with n 0. With
# the rail-side device off, the node settles within 1 nV of the drain and the
# on device carries almost nothing. With the output-side device off, the
# current is 0. Both must stay under 1 pA, against 60 uA with both gates on.
test stack-3.2 {a device whose gate is off gives a current near zero without error} -body {
    set on [lipole::stack::current $dipole_pair $dipole_devices $gates_on 0.70 0.0]
    set rail_off [lipole::stack::current $dipole_pair $dipole_devices {A 0.0 B 0.70} 0.70 0.0]
    set output_off [lipole::stack::current $dipole_pair $dipole_devices {A 0.70 B 0.0} 0.70 0.0]
    list [expr {$on > 5e-5}] [expr {abs($rail_off) < 1e-12}] [expr {abs($output_off) < 1e-12}]
} -result {1 1 1}

# Structure of the networks of three cells
set structure_cells {NAND2x2_ASAP7_75t_L AOI22x1_ASAP7_75t_SL FAx1_ASAP7_75t_L}

proc cell_run {cell} {
    global structure_cells target
    return [helpers::cell_run $target $cell $structure_cells]
}

# Read the structure list as a dict of cell, arc and network to {kind elements}
proc read_structures {path} {
    set structures {}
    set number 0
    foreach line [split [lipole::read_file $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} continue
        if {[llength $line] != 5 || [lindex $line 2] ni {pulldown pullup}
                || [lindex $line 3] ni {element series parallel}} {
            error "line $number of $path is not a cell, an arc, a network, a kind and elements"
        }
        lassign $line cell arc network kind elements
        if {[dict exists $structures $cell $arc $network]} {
            error "line $number of $path repeats $cell $arc $network"
        }
        dict set structures $cell $arc $network [list $kind $elements]
    }
    return $structures
}

# Name the elements of a tree from the output, a parallel part's branches
# in dictionary order because their order carries no meaning
proc leaf_names {part} {
    switch -- [dict get $part kind] {
        element { return [list [lipole::stack::name $part]] }
        series { return [concat {*}[lmap child [dict get $part parts] {leaf_names $child}]] }
        parallel {
            return [concat {*}[lsort -dictionary [lmap child [dict get $part parts] {leaf_names $child}]]]
        }
    }
}

# List missing, extra and different networks of a cell against the hand list
proc structure_differences {cell expected} {
    set run [cell_run $cell]
    set found {}
    set problems {}
    foreach arc [dict get $run arcs] {
        set id [dict get $arc id]
        if {[catch {lipole::flow::networks [dict get $run topology] $arc \
                [dict get $run truth] [dict get $run nets]} networks]} {
            lappend problems "$id: $networks"
            dict set found $id {}
            continue
        }
        foreach network {pulldown pullup} {
            set tree [dict get $networks $network tree]
            dict set found $id $network [list [dict get $tree kind] [leaf_names $tree]]
        }
    }
    dict for {id networks} $expected {
        if {![dict exists $found $id]} {
            lappend problems "missing $id"
            continue
        }
        dict for {network structure} $networks {
            if {![dict exists $found $id $network]} continue
            set have [dict get $found $id $network]
            if {$have ne $structure} { lappend problems "$id $network is $have, not $structure" }
        }
    }
    dict for {id networks} $found {
        if {![dict exists $expected $id]} { lappend problems "extra $id" }
    }
    return $problems
}

set structures [read_structures [file join $helpers::cases structures.txt]]

test stack-4.1 {the hand list covers exactly the three cells, both networks of every arc} -body {
    set short {}
    dict for {cell arcs} $structures {
        dict for {id networks} $arcs {
            if {[lsort [dict keys $networks]] ne {pulldown pullup}} { lappend short "$cell $id" }
        }
    }
    list [lsort [dict keys $structures]] $short
} -result [list [lsort $structure_cells] {}]

set number 1
foreach cell $structure_cells {
    test stack-4.[incr number] "$cell at tt matches its structures in the hand list" -body {
        structure_differences $cell [dict get $structures $cell]
    } -result {}
}

# M12 to M15 all join Y to noxref_7, on A1 (M13, M14) and on A2 (M12, M15)
test stack-4.5 {AOI22x1 with A1 and A2 low joins Y to noxref_7 through one element of four PMOS} -body {
    set run [cell_run AOI22x1_ASAP7_75t_SL]
    set arc [lsearch -inline -index 1 -exact [dict get $run arcs] B1->Y/B2&!A2&!A1]
    set networks [lipole::flow::networks [dict get $run topology] $arc [dict get $run truth] [dict get $run nets]]
    set element [lindex [lipole::stack::leaves [dict get $networks pullup tree]] 0]
    lmap key {gates devices from to name} { dict get $element $key }
} -result {{A1 A2} {NM12 NM13 NM14 NM15} Y noxref_7 A1+A2:Y-noxref_7}

# Device family decks of NAND2x2's pull-down
set nand2 [helpers::topology NAND2x2_ASAP7_75t_L]
set supplies [lipole::proof::proof_supplies tt]
set upper_element [dict create kind element gates B devices {NM0 NM1 NM6 NM7} \
    from Y to 5 name B:Y-5 output Y]

test stack-5.1 {a device deck on an internal net that the netlist lacks fails naming the net} -body {
    set element [dict replace $upper_element from nowhere name B:nowhere-5]
    lipole::deck::device $target $nand2 $element pulldown {B 1 A 1} supply $supplies
} -returnCodes error -result {cell NAND2x2_ASAP7_75t_L: net nowhere of element B:nowhere-5 is not in the netlist}

# NM0, NM1, NM6 and NM7 on B run from Y to net 5, the element's own current.
# The drain is Y itself, so bdrain forces the output, and VDD is tied to it
# so that the pull-up carries no current.
test stack-5.2 {the deck of B:Y-5 forces Y, meters m_5 at 0 V and ties VDD to the output} -body {
    set deck [lipole::deck::device $target $nand2 $upper_element pulldown {B 1 A 1} supply $supplies]
    set lines [split [dict get $deck text] \n]
    list [lsearch -inline $lines bdrain*] [lsearch -inline $lines vmeter*] \
        [lsearch -inline $lines vothers*] [lsearch -inline $lines xdut*] [dict get $deck outputs]
} -result {{bdrain out 0 V = v(frac)*v(vdd)} {vmeter mt 0 0} {vothers ot 0 0} {xdut 0 out vdd vdd out mt ot NAND2x2_ASAP7_75t_L_device_B_Y_5} {sweep.txt 808}}

# Read the cell's own subcircuit of the netlist copy
proc subcircuit_lines {path name} {
    set lines [split [lipole::read_file $path] \n]
    set first [lsearch -regexp $lines "^\\.subckt $name "]
    set last [lsearch -start $first -regexp $lines {^\.ends}]
    return [lrange $lines $first $last]
}

# Net 5 joins the sources of all eight NMOS. Its wiring goes, and the 48
# coupling capacitors of the kit netlist on its wiring nodes (cc_49 to cc_96)
# move to o_5, so no node of that wiring (N_5_*) is left.
test stack-5.3 {the netlist copy drops net 5's wiring and splits the sources into m_5 and o_5} -body {
    lassign [lipole::stack::device_netlist $nand2 $upper_element] path name added
    set lines [subcircuit_lines $path $name]
    set sources [lmap device {NM0 NM1 NM6 NM7 NM2 NM3 NM4 NM5} {
        lindex [regexp -all -inline {\S+} [lsearch -inline $lines "$device *"]] 3
    }]
    list $added [regexp -all -inline {\S+} [lindex $lines 0]] $sources \
        [lsearch -all -inline $lines {x*PM_NAND2x2_ASAP7_75t_L%5}] \
        [llength [lsearch -all -inline $lines {*N_5_*}]] \
        [llength [lsearch -all -inline $lines {cc_* o_5 *}]]
} -result {{m_5 o_5} {.subckt NAND2x2_ASAP7_75t_L_device_B_Y_5 VSS VDD B A Y m_5 o_5} {m_5 m_5 m_5 m_5 o_5 o_5 o_5 o_5} {} 0 48}

# Every supply's sweep starts at 0 V on the drain, where the element carries
# only leakage (under 1 nA), and its current must rise with every point.
test stack-5.4 {the supply family of B:Y-5 runs and reads back as 101 rising points a supply} -body {
    set deck [lipole::deck::device $target $nand2 $upper_element pulldown {B 1 A 1} supply $supplies]
    puts "stack.test: running the supply family of NAND2x2_ASAP7_75t_L B:Y-5 at tt"
    set entry [lindex [lipole::run::batch [list $deck] [dict get $target runs]] 0]
    set curves [lipole::fit::read_device_sweep [file join $entry sweep.txt] pulldown $supplies]
    set wrong {}
    dict for {supply points} $curves {
        lassign [lindex $points 0] vd current
        if {$vd != 0.0 || abs($current) >= 1e-9} { lappend wrong "$supply starts at $vd V, $current A" }
        foreach before [lrange $points 0 end-1] after [lrange $points 1 end] {
            if {[lindex $after 1] <= [lindex $before 1]} {
                lappend wrong "$supply falls at [lindex $after 0] V"
                break
            }
        }
    }
    list [dict keys $curves] [lsort -unique [lmap {supply points} $curves {llength $points}]] $wrong
} -result [list [lmap supply $supplies {format %.2f $supply}] 101 {}]

helpers::finish
