# Cascade tests: the unequal-load comparison of FAx1's sum output

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require lipole
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
helpers::isolate cascade

# The bound: 5% or 2 ps, whichever is larger
test cascade-1.1 {4.9% off 100 ps passes, 5.1% misses, on both sides} -body {
    list [lipole::cascade::misses 104.9 100.0] [lipole::cascade::misses 105.1 100.0] \
        [lipole::cascade::misses 94.9 100.0]
} -result {0 1 1}

test cascade-1.2 {1.9 ps off 20 ps passes and 2.1 ps misses} -body {
    list [lipole::cascade::misses 21.9 20.0] [lipole::cascade::misses 22.1 20.0] \
        [lipole::cascade::misses 17.9 20.0]
} -result {0 1 1}

test cascade-1.3 {a garbled figure fails} -body {
    lipole::cascade::misses 21.9 twenty
} -returnCodes error -result {cannot compare 21.9 with twenty}

test cascade-1.4 {a miss is named by corner, CON load, edge and kind} -body {
    lipole::cascade::row_misses tt {{0 fall 25.0 14.0 24.0 17.0} {11.5 rise 97.0 40.0 100.0 40.5}}
} -result {{lipole-unequal:FAx1_ASAP7_75t_L/tt/A->SN/!B&CI/CON=0fF/fall/slew {14.00 ps against 17.00 ps in ngspice (-17.6%)}}}

# The pending rows: a miss must stand there, and a row must still miss
proc fake_compare {corner cell arc slew load gate_loads} {
    return {{0 fall 25.0 14.0 24.0 17.0} {11.5 rise 97.0 40.0 100.0 40.5}}
}

proc with_fake_compare {script} {
    rename lipole::cascade::compare lipole::cascade::compare_of_model
    interp alias {} lipole::cascade::compare {} fake_compare
    set code [catch {uplevel 1 $script} result]
    interp alias {} lipole::cascade::compare {}
    rename lipole::cascade::compare_of_model lipole::cascade::compare
    return -code $code $result
}

test cascade-2.1 {a miss that stands in the list is no problem} -body {
    with_fake_compare {
        lipole::cascade::unequal tt {lipole-unequal:FAx1_ASAP7_75t_L/tt/A->SN/!B&CI/CON=0fF/fall/slew}
    }
} -result {}

test cascade-2.2 {a miss that the list lacks is a problem} -body {
    with_fake_compare { lipole::cascade::unequal tt {} }
} -match glob -result {{*CON=0fF/fall/slew misses, 14.00 ps against 17.00 ps*not in signoff/pending}}

test cascade-2.3 {a listed row that no longer misses is a problem} -body {
    with_fake_compare {
        lipole::cascade::unequal tt {lipole-unequal:FAx1_ASAP7_75t_L/tt/A->SN/!B&CI/CON=0fF/fall/slew
            lipole-unequal:FAx1_ASAP7_75t_L/tt/A->SN/!B&CI/CON=11.5fF/rise/delay}
    }
} -match glob -result {{*CON=11.5fF/rise/delay stands in signoff/pending but no longer misses}}

test cascade-2.4 {a row of another corner is left to that corner's run} -body {
    with_fake_compare {
        lipole::cascade::unequal tt {lipole-unequal:FAx1_ASAP7_75t_L/tt/A->SN/!B&CI/CON=0fF/fall/slew
            lipole-unequal:FAx1_ASAP7_75t_L/ss/A->SN/!B&CI/CON=11.5fF/rise/delay}
    }
} -result {}

# The gate output's arc: the same input pin and side state
set adder [dict create cell nokit_adder arcs [dict create \
    A->CON/B&!CI [dict create pin A output CON pulldown {vector {A 1 B 1 CI 0}}] \
    A->CON/!B&CI [dict create pin A output CON pulldown {vector {A 1 B 0 CI 1}}] \
    A->SN/!B&CI [dict create pin A output SN stage {kind two-stage gate CON} \
        pulldown {vector {A 0 B 0 CI 1 CON 1}}]]]

test cascade-3.1 {the CON arc of A->SN/!B&CI holds B low and CI high} -body {
    lipole::cascade::first_arc $adder A->SN/!B&CI
} -result {A->CON/!B&CI}

test cascade-3.2 {a stage whose gate output has no arc in that state fails} -body {
    lipole::cascade::first_arc [dict unset adder arcs A->CON/!B&CI] A->SN/!B&CI
} -returnCodes error -result {nokit_adder A->SN/!B&CI: no arc from A to CON in the side state B 0 CI 1}

# The deck
set target [lipole::deck::kit_target tt]
set topology [helpers::topology FAx1_ASAP7_75t_L]
set arc [dict create id A->SN/!B&CI pin A output SN when !B&CI sense positive_unate \
    pulldown {A 1 B 0 CI 1} pullup {A 0 B 0 CI 1}]
set deck [lipole::deck::cascade $target $topology $arc {kind two-stage gate CON} 20e-12 0.72e-15 11.5e-15]
set lines [split [dict get $deck text] \n]

test cascade-4.1 {the deck's title names the cell, the arc, both loads and the corner} -body {
    string match {lipole cascade: FAx1_ASAP7_75t_L A->SN/!B&CI at tt, output SN into 0.72e-15 F while its gate CON*11.5e-15 F*} \
        [lindex $lines 0]
} -result 1

test cascade-4.2 {the deck loads SN and CON, ties B low and CI high and ramps A} -body {
    set instance [lsearch -inline -regexp $lines {^xdut }]
    set order [dict get $topology ports]
    set nodes [lrange $instance 1 end-1]
    list [lsearch -inline $lines {cload *}] [lsearch -inline $lines {cgate *}] \
        [lindex $nodes [lsearch $order A]] [lindex $nodes [lsearch $order B]] \
        [lindex $nodes [lsearch $order CI]] [lindex $nodes [lsearch $order CON]] \
        [lindex $nodes [lsearch $order SN]]
} -result {{cload out 0 0.72e-15} {cgate gate 0 11.5e-15} in 0 vdd gate out}

test cascade-4.3 {a single-stage arc has no cascade deck} -body {
    lipole::deck::cascade $target $topology $arc {kind single gate A} 20e-12 0.72e-15 0
} -returnCodes error -match glob -result {*is not an output pin of a two-stage arc}

# Reading the deck's output
test cascade-5.1 {eight positive times give both edges} -body {
    set path [makeFile {1e-12 2e-12 3e-12 4e-12 5e-12 6e-12 7e-12 8e-12} cascade_good.txt]
    dict get [lipole::cascade::read $path good] rise
} -result {gate {delay 5e-12 slew 6e-12} output {delay 7e-12 slew 8e-12}}

test cascade-5.2 {a row short of a value fails} -body {
    set path [makeFile {1e-12 2e-12 3e-12 4e-12 5e-12 6e-12 7e-12} cascade_short.txt]
    lipole::cascade::read $path short
} -returnCodes error -match glob -result {deck short:*not the 8 of one row}

test cascade-5.3 {a garbled value fails} -body {
    set path [makeFile {1e-12 2e-12 3e-12 4e-12 5e-12 6e-12 7e-12 eight} cascade_garbled.txt]
    lipole::cascade::read $path garbled
} -returnCodes error -match glob -result {deck garbled:*}

test cascade-5.4 {a missing file fails} -body {
    lipole::cascade::read [file join [temporaryDirectory] no_cascade.txt] missing
} -returnCodes error -match glob -result {deck missing:*}

test cascade-5.5 {a negative delay fails} -body {
    set path [makeFile {1e-12 2e-12 3e-12 4e-12 5e-12 6e-12 -7e-12 8e-12} cascade_negative.txt]
    lipole::cascade::read $path negative
} -returnCodes error -match glob -result {deck negative:*-7e-12 where a positive time belongs}

helpers::finish
