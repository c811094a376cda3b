# Run and cache tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require lipole
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
helpers::isolate run

# Build a resistor divider deck closed by the given cards
proc divider {name {cards {{r2 out 0 1k}}}} {
    set lines [list "lipole test divider" "v1 in 0 1" "r1 in out 1k" {*}$cards \
        .control "set wr_singlescale" "dc v1 0 1 0.5" "wrdata divider.txt v(out)" quit .endc .end]
    return [dict create name $name text [join $lines \n]\n outputs {divider.txt 3}]
}

# Write a pull-down supply family as ngspice writes it, leaving out one point
proc write_sweep {path supplies {skip {}}} {
    set p [helpers::dipole pulldown]
    set lines {}
    foreach supply $supplies {
        lappend lines " v-sweep         v(vdd)          v(out)          i(bout)"
        for {set index 0} {$index <= 100} {incr index} {
            if {[list $supply $index] eq $skip} continue
            set vout [expr {$supply * $index / 100.0}]
            set id [lipole::dipole::current $p $supply $vout]
            lappend lines [format " %.8e  %.8e  %.8e  %.8e" \
                [expr {$index / 100.0}] $supply $vout [expr {-$id}]]
        }
    }
    lipole::write_file $path [join $lines \n]\n
}

# Read wrdata tables
test run-1.1 {a garbled row fails as an unparsed line} -body {
    lipole::run::read_table [file join $helpers::cases garbled.txt]
} -returnCodes error -match glob -result "unparsed line 4 of *garbled.txt: *7.0000O000e-03*"

test run-1.2 {a row holding nan fails as an unparsed line} -setup {
    set path [makeFile " 0.00000000e+00  1.0e-05\n 5.00000000e-01  nan" nan.txt]
} -body {
    lipole::run::read_table $path
} -cleanup {
    removeFile nan.txt
} -returnCodes error -match glob -result "unparsed line 2 of *nan.txt: *"

test run-1.3 {a missing table fails} -body {
    lipole::run::read_table [file join [temporaryDirectory] absent.txt]
} -returnCodes error -match glob -result "cannot read *absent.txt"

test run-1.4 {header lines between tables are skipped} -setup {
    set path [makeFile " v-sweep  v(out)\n 0.0  0.0\n v-sweep  v(out)\n 0.5  0.25" headers.txt]
} -body {
    lipole::run::read_table $path
} -cleanup {
    removeFile headers.txt
} -result {{0.0 0.0} {0.5 0.25}}

# Check finished run folders
set deck [dict create name divider-check text {} outputs {divider.txt 3}]
set short [makeDirectory check-short]
makeFile "No. of Data Rows : 2" run.log $short
makeFile " 0.0  0.0\n 0.5  0.25" divider.txt $short
set silent [makeDirectory check-silent]
makeFile "No. of Data Rows : 3" run.log $silent
set failing [makeDirectory check-failing]
makeFile "Circuit: lipole test divider\nError on line 4 or its substitute:\n  r2 out 0 qqq zz" run.log $failing
makeFile " 0.0  0.0\n 0.5  0.25\n 1.0  0.5" divider.txt $failing

test run-2.1 {an output with the wrong number of rows names the deck and the log} -body {
    lipole::run::check $short $deck {}
} -result "deck divider-check: divider.txt holds 2 rows, not 3; log [file join $short run.log]"

test run-2.2 {a missing output names the deck and the log} -body {
    lipole::run::check $silent $deck {}
} -result "deck divider-check wrote no divider.txt; log [file join $silent run.log]"

test run-2.3 {an error line in the log names the deck and the log} -body {
    lipole::run::check $failing $deck {}
} -result "deck divider-check: error line in log [file join $failing run.log]: Error on line 4 or its substitute:"

test run-2.4 {a missing log names the deck and the log} -body {
    lipole::run::check [makeDirectory check-empty] $deck {}
} -result "deck divider-check left no log [file join [temporaryDirectory] check-empty run.log]"

# Read supply families
set sweep [file join [makeDirectory sweeps] sweep.txt]

test run-3.1 {read_sweep gives 101 points at each supply} -body {
    write_sweep $sweep {0.50 0.70}
    set curves [lipole::fit::read_sweep $sweep pulldown {0.50 0.70}]
    list [dict keys $curves] [llength [dict get $curves 0.70]] [format %.4f [lindex $curves 3 100 0]]
} -result {{0.50 0.70} 101 0.7000}

test run-3.2 {read_sweep fails when a supply is missing} -body {
    write_sweep $sweep {0.50 0.70}
    lipole::fit::read_sweep $sweep pulldown {0.50 0.60}
} -returnCodes error -result "$sweep holds no sweep at 0.60 V"

test run-3.3 {read_sweep fails when a point is missing} -body {
    write_sweep $sweep {0.50 0.70} {0.70 37}
    lipole::fit::read_sweep $sweep pulldown {0.50 0.70}
} -returnCodes error -result "$sweep: sweep at 0.70 V lacks point 37"

# Round threshold points to four digits
proc rounded {points} {
    return [lmap point $points { lmap value $point { format %.4g $value } }]
}

# Write the threshold family as its deck does, in two tables
# The drain is held at the lower fit supply of 0.45 V below 0.15 V, and at the
# far rail from there up.
set threshold_text [join {
    " v-sweep         v(vdd)          v(out)          i(vrail)"
    " 5.00000000e-02  5.00000000e-02  @LOW@  2.50000000e-08"
    " 1.40000000e-01  1.40000000e-01  @LOW_END@  1.85000000e-07"
    " v-sweep         v(vdd)          v(out)          i(vrail)"
    " 1.50000000e-01  1.50000000e-01  @HIGH@  1.96000000e-07"
    " 4.50000000e-01  4.50000000e-01  @HIGH_END@  2.96000000e-05"
} \n]\n

# Read threshold families
test run-3.4 {read_threshold gives {vg vd id} of the pull-down, Vd the output} -setup {
    set path [makeFile [string map {@LOW@ 4.5e-01 @LOW_END@ 4.5e-01 @HIGH@ 1.5e-01 @HIGH_END@ 4.5e-01} \
        $threshold_text] threshold-down.txt]
} -body {
    rounded [lipole::fit::read_threshold $path pulldown]
} -cleanup {
    removeFile threshold-down.txt
} -result {{0.05 0.45 2.5e-08} {0.14 0.45 1.85e-07} {0.15 0.15 1.96e-07} {0.45 0.45 2.96e-05}}

# The pull-up's output sits at the supply less 0.45 V, then at 0 V.
test run-3.5 {read_threshold gives {vg vd id} of the pull-up, Vd the supply less the output} -setup {
    set path [makeFile [string map {@LOW@ -4.0e-01 @LOW_END@ -3.1e-01 @HIGH@ 0.0e+00 @HIGH_END@ 0.0e+00} \
        $threshold_text] threshold-up.txt]
} -body {
    rounded [lipole::fit::read_threshold $path pullup]
} -cleanup {
    removeFile threshold-up.txt
} -result {{0.05 0.45 2.5e-08} {0.14 0.45 1.85e-07} {0.15 0.15 1.96e-07} {0.45 0.45 2.96e-05}}

test run-3.6 {a threshold table of three columns fails} -setup {
    set path [makeFile " v-sweep  v(vdd)  i(bout)\n 1.5e-01  1.5e-01  -1.9e-07\n 1.6e-01  1.6e-01  -2.4e-07\n 1.7e-01  1.7e-01  -3.1e-07" threshold-old.txt]
} -body {
    lipole::fit::read_threshold $path pulldown
} -cleanup {
    removeFile threshold-old.txt
} -returnCodes error -result "[file join [temporaryDirectory] threshold-old.txt]: expected 4 columns, found 3"

test run-3.7 {a garbled threshold table fails as an unparsed line} -setup {
    set path [makeFile [string map {@LOW@ 4.5e-01 @LOW_END@ 4.5O0e-01 @HIGH@ 1.5e-01 @HIGH_END@ 4.5e-01} \
        $threshold_text] threshold-garbled.txt]
} -body {
    lipole::fit::read_threshold $path pulldown
} -cleanup {
    removeFile threshold-garbled.txt
} -returnCodes error -match glob -result "unparsed line 3 of *threshold-garbled.txt: *4.5O0e-01*"

# Compare cache keys
test run-4.1 {a changed OSDI file gives a new key} -setup {
    set saved $::env(PDK_ROOT)
    set fake [makeDirectory fake-pdk]
    set osdi [file join $fake asap7 models osdi bsimcmg.osdi]
    file mkdir [file dirname $osdi]
    file copy [lipole::kit::osdi_file] $osdi
} -body {
    set ::env(PDK_ROOT) $fake
    set text [dict get [divider osdi] text]
    set before [lipole::run::key $text]
    set channel [open $osdi a]
    fconfigure $channel -translation binary
    puts -nonewline $channel x
    close $channel
    set after [lipole::run::key $text]
    list [string length $before] [string equal $before $after]
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result {64 0}

# Include one card from two folders
set parts {}
foreach folder {include-first include-second} {
    set path [makeFile "r2 out 0 1k" part.sp [makeDirectory $folder]]
    lappend parts [divider $folder [list ".include $path"]]
}
lassign $parts first second
set first_runs [makeDirectory runs-first]
set second_runs [makeDirectory runs-second]

test run-4.2 {identical includes at two paths give the same key} -body {
    list [string equal [dict get $first text] [dict get $second text]] \
        [string equal [lipole::run::key [dict get $first text]] [lipole::run::key [dict get $second text]]]
} -result {0 1}

test run-4.3 {a second runs folder hits the cache of the first} -body {
    set entry [lindex [lipole::run::batch [list $first] $first_runs] 0]
    set again [lindex [lipole::run::batch [list $second] $second_runs] 0]
    list [string equal $entry $again] [file isdirectory [file join $first_runs w0]] \
        [file exists [file join $second_runs w0]] [llength [lipole::run::read_table [file join $entry divider.txt]]]
} -result {1 1 0 3}

test run-4.4 {the run folder's .spiceinit holds one thread and the osdi line} -body {
    set lines [split [string trim [lipole::read_file [file join $first_runs w0 .spiceinit]]] \n]
    list [lindex $lines 0] [string equal [lindex $lines 1] "osdi [lipole::kit::osdi_file]"]
} -result {{set num_threads=1} 1}

# Include one card that the tests below rewrite
set card [file join [makeDirectory include-changing] card.sp]
lipole::write_file $card "r2 out 0 1k\n"
set changing [dict get [divider changing [list ".include $card"]] text]

test run-4.5 {the key is the same after the memo is cleared} -body {
    set before [lipole::run::key $changing]
    set lipole::run::memo {}
    set lipole::run::nested {}
    string equal $before [lipole::run::key $changing]
} -result 1

test run-4.6 {an include changed in size gives a new key} -body {
    lipole::write_file $card "r2 out 0 1k\n"
    set before [lipole::run::key $changing]
    lipole::write_file $card "r2 out 0 10k\n"
    string equal $before [lipole::run::key $changing]
} -result 0

# Set the time of change forward, because a rewrite within the same second
# keeps the old stamp.
test run-4.7 {an include rewritten with the same size and a new time of change gives a new key} -body {
    lipole::write_file $card "r2 out 0 1k\n"
    set before [lipole::run::key $changing]
    set stamp [file mtime $card]
    lipole::write_file $card "r2 out 0 2k\n"
    file mtime $card [expr {$stamp + 10}]
    string equal $before [lipole::run::key $changing]
} -result 0

# Wrap the card in an include of its own
set outer [file join [file dirname $card] outer.sp]
lipole::write_file $outer ".include $card\n"
set wrapped [dict get [divider wrapped [list ".include $outer"]] text]

test run-4.8 {a change inside a nested include gives a new key} -body {
    lipole::write_file $card "r2 out 0 1k\n"
    set before [lipole::run::key $wrapped]
    lipole::write_file $card "r2 out 0 33k\n"
    string equal $before [lipole::run::key $wrapped]
} -result 0

# Keep failed runs out of the cache
proc failed_run {deck} {
    set code [catch {lipole::run::batch [list $deck] [makeDirectory runs-[dict get $deck name]]} message]
    set kept [lipole::build_dir failed [dict get $deck name]]
    set entry [file join [lipole::run::cache_dir] [lipole::run::key [dict get $deck text]]]
    return [list $code [string match "*deck [dict get $deck name]*" $message] \
        [string match "*log [file join $kept run.log]*" $message] \
        [file exists [file join $kept run.log]] [file exists [file join $kept deck.sp]] \
        [file exists $entry]]
}

test run-5.1 {a deck with a bad card fails, is kept and is not cached} -body {
    failed_run [divider bad-card {{r2 out 0 qqq zz}}]
} -result {1 1 1 1 1 0}

test run-5.2 {a deck that writes no output fails, is kept and is not cached} -body {
    set deck [divider no-output]
    dict set deck text [string map {"wrdata divider.txt v(out)\n" {}} [dict get $deck text]]
    failed_run $deck
} -result {1 1 1 1 1 0}

# A relative PDK_ROOT resolves from here, but ngspice starts inside the
# worker folder, so the kit path must reach it in a form that still works there.
test run-6.1 {a relative PDK_ROOT still reaches ngspice from the run folder} -setup {
    set saved $::env(PDK_ROOT)
    set here [pwd]
    cd [file dirname [file normalize $saved]]
    set ::env(PDK_ROOT) [file tail [file normalize $saved]]
} -body {
    set entry [lindex [lipole::run::batch [list [divider relative-root {{r2 out 0 3k}}]] \
        [makeDirectory runs-relative]] 0]
    file isdirectory $entry
} -cleanup {
    cd $here
    set ::env(PDK_ROOT) $saved
} -result 1

# Run commands on the pool
test run-7.1 {a command that exits non-zero fails with a message naming it} -body {
    lipole::run::commands [list [list sh -c {echo first; exit 0}] [list sh -c {echo broken; exit 3}]]
} -returnCodes error -result {sh -c {echo broken; exit 3} failed (child process exited abnormally): broken}

test run-7.2 {two commands that succeed both run and return} -setup {
    set folder [makeDirectory commands]
} -body {
    set result [lipole::run::commands [list \
        [list sh -c "echo one > [file join $folder one.txt]"] \
        [list sh -c "echo two > [file join $folder two.txt]"]]]
    list $result [lipole::read_file [file join $folder one.txt]] [lipole::read_file [file join $folder two.txt]]
} -result [list {} "one\n" "two\n"]

helpers::finish
