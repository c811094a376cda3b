# Test helpers

package require tcltest
namespace import ::tcltest::*

namespace eval helpers {
    variable tests [file dirname [file normalize [info script]]]
    variable cases [file join $tests cases]
    variable scratch {}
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
proc helpers::inverter_model {} {
    set arc [dict create pin A output Y when {} sense negative_unate \
        pulldown [dict create parameters [dipole pulldown] vector {A 1}] \
        pullup [dict create parameters [dipole pullup] vector {A 0}]]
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
