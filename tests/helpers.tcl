# Test helpers

package require tcltest
namespace import ::tcltest::*

namespace eval helpers {
    variable tests [file dirname [file normalize [info script]]]
    variable cases [file join $tests cases]
    variable scratch {}
    variable topologies {}
    variable runs {}
    variable warmed 0
}

# Keep scratch files out of the working folder when a file runs alone
if {[temporaryDirectory] eq [workingDirectory]} {
    close [file tempfile helpers::scratch lipole-tests]
    file delete $helpers::scratch
    file mkdir $helpers::scratch
    configure -tmpdir $helpers::scratch
}

# Point the build and the cache at fresh folders
proc helpers::isolate {label} {
    variable saved [array get ::env LIPOLE_*]
    set ::env(LIPOLE_BUILD) [makeDirectory $label-build]
    set ::env(LIPOLE_CACHE) [makeDirectory $label-cache]
}

# Give back the environment, then report the file
proc helpers::finish {} {
    variable saved
    variable scratch
    unset -nocomplain ::env(LIPOLE_BUILD) ::env(LIPOLE_CACHE)
    array set ::env $saved
    cleanupTests
    if {$scratch ne {}} { file delete -force $scratch }
}

# Read a case file as a dict, comment lines dropped
proc helpers::read_case {name} {
    variable cases
    set lines {}
    foreach line [split [lipole::read_file [file join $cases $name]] \n] {
        if {[string index [string trimleft $line] 0] ne "#"} { lappend lines $line }
    }
    return [join $lines \n]
}

proc helpers::dipole {network} {
    return [dict get [read_case dipoles.txt] $network]
}

# Build a sweep of the given dipole, every step a share of the supply
proc helpers::sweep {p supply {step 0.02}} {
    set count [expr {round(1.0 / $step)}]
    set points {}
    for {set index 0} {$index <= $count} {incr index} {
        set vd [expr {$supply * $index / $count}]
        lappend points [list $vd [lipole::dipole::current $p $supply $vd]]
    }
    return $points
}

# Build the threshold family as its deck runs it at a corner
# The gate runs from 0.05 V to the lower fit supply in 10 mV steps. The drain
# is held at the lower fit supply below 0.15 V and at the gate from there up.
proc helpers::threshold {p {corner tt}} {
    set start $lipole::threshold_start
    set step $lipole::threshold_step
    set stop [lindex [lsort -real [lipole::corner $corner fit]] 0]
    set count [expr {round(($stop - $start) / $step)}]
    set points {}
    for {set index 0} {$index <= $count} {incr index} {
        set vg [expr {round(1e4 * ($start + $index * $step)) / 1e4}]
        set vd [expr {$vg < $lipole::threshold_hold - 1e-9 ? $stop : $vg}]
        lappend points [list $vg $vd [lipole::dipole::current $p $vg $vd]]
    }
    return $points
}

# Find the worst current error as a share of Isat
proc helpers::worst_share {p curves} {
    set worst 0.0
    dict for {supply curve} $curves {
        set isat [lindex $curve end 1]
        foreach point $curve {
            lassign $point vd id
            set model [lipole::dipole::current $p $supply $vd]
            set worst [expr {max($worst, abs($model - $id) / $isat)}]
        }
    }
    return $worst
}

# Build the inverter model of tests/cases/inverter.tcl
# Each network is one element, NM0 to VSS and NM1 to VDD, whose device
# carries the hand-made dipole of that network.
proc helpers::inverter_model {} {
    set arc [dict create pin A output Y when {} sense negative_unate]
    foreach {network rail device level} {pulldown VSS NM0 1 pullup VDD NM1 0} {
        set name A:Y-$rail
        set structure [dict create kind element gates A devices $device from Y to $rail name $name]
        dict set arc $network [dict create vector [list A $level] structure $structure \
            capacitances_fF {} devices [dict create $name [dict create parameters [dipole $network]]]]
    }
    return [dict create cell INVx1_ASAP7_75t_R corner tt supply 0.70 \
        inputs A outputs Y arcs [dict create A->Y $arc]]
}

proc helpers::write_inverter_model {path} {
    lipole::driver::write $path [inverter_model] \
        "lipole::driver::write from tests/cases/dipoles.txt (tests/helpers.tcl)"
}

# Sort a dict by key so that key order does not matter
proc helpers::sorted {value} {
    return [lsort -stride 2 -index 0 $value]
}

# Give the relative difference of two numbers
proc helpers::relative {a b} {
    return [expr {abs($a - $b) / max(abs($b), 1e-300)}]
}

# Prepare a cell once and keep its topology
proc helpers::topology {cell} {
    variable topologies
    if {![dict exists $topologies $cell]} {
        dict set topologies $cell [lipole::kit::prepare $cell]
    }
    return [dict get $topologies $cell]
}

# Run the logic and net decks of several cells in one batch
# The decks are built as truth and nets build them, so that those two then
# find every run in the file's cache instead of running the cells one by one.
proc helpers::warm_cache {target cells} {
    variable warmed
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
    puts "[file tail [info script]]: running [llength $decks] logic decks of [llength $cells] cells\
        at [dict get $target corner]"
    lipole::run::batch $decks [dict get $target runs]
    set warmed 1
}

# Find a cell's truth table, net levels and arcs once, as the flow does
# The first call runs the logic of every cell of batch together.
proc helpers::cell_run {target cell {batch {}}} {
    variable runs
    variable warmed
    if {!$warmed} { warm_cache $target [expr {[llength $batch] ? $batch : [list $cell]}] }
    set corner [dict get $target corner]
    if {![dict exists $runs $corner $cell]} {
        set topology [topology $cell]
        set truth [lipole::logic::truth $target $topology]
        set nets [lipole::logic::nets $target $topology]
        dict set runs $corner $cell [dict create topology $topology truth $truth nets $nets \
            arcs [lipole::logic::arcs $topology $truth]]
    }
    return [dict get $runs $corner $cell]
}

# Stand in for every dipole with a linear resistor whose conductance grows
# with its gate drive, I = (vg / 0.7 V) vd / R. The output then follows
# C dV/dt = (0.7 V - V - Vin) / R, a first-order lag of the inverted input,
# whose answer is known in closed form for a ramp and for a step.
proc helpers::linear_current {p vg vd} {
    if {$vg <= 0.0} { return 0.0 }
    return [expr {$vg / 0.7 * $vd / [dict get $p R]}]
}

# Build a one-device-each inverter record with the stand-in parameters
proc helpers::linear_record {resistance} {
    set tree_down [lipole::stack::tree [list [dict create kind element nets {VSS Y} gates A devices M0]] Y VSS]
    set tree_up [lipole::stack::tree [list [dict create kind element nets {VDD Y} gates A devices M1]] Y VDD]
    set record [dict create output Y stage {kind single gate A} held {pulldown {A 1} pullup {A 0}}]
    foreach network {pulldown pullup} tree [list $tree_down $tree_up] {
        set name [lipole::stack::name [lindex [lipole::stack::leaves $tree] 0]]
        dict set record $network [dict create structure $tree capacitances_fF {} \
            devices [dict create $name [dict create parameters [dict create R $resistance]]]]
    }
    return $record
}

# Run with the stand-in tabulated in place of the dipoles' current tables.
# The stand-in is bilinear in vg and vd above vg = 0, so the table's
# bilinear lookup gives it exactly.
proc helpers::with_resistors {script} {
    rename ::lipole::timing::table ::lipole::timing::table_of_dipole
    proc ::lipole::timing::table {p supply} {
        set grid $lipole::timing::grid
        set gate_low -0.1
        set count [expr {int(ceil(($supply + 0.3) / $grid)) + 1}]
        set rows {}
        for {set i 0} {$i < $count} {incr i} {
            set row {}
            for {set j 0} {$j < $count} {incr j} {
                lappend row [helpers::linear_current $p [expr {$gate_low + $i * $grid}] [expr {$j * $grid}]]
            }
            lappend rows $row
        }
        return [list $gate_low $count $rows]
    }
    set code [catch {uplevel 1 $script} result]
    rename ::lipole::timing::table {}
    rename ::lipole::timing::table_of_dipole ::lipole::timing::table
    return -code $code $result
}
