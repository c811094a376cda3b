# Pin capacitance, kit Liberty and OpenSTA log tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require lipole
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
helpers::isolate pins

# Measure the inverter's and the NAND's input capacitance at tt
puts "pins.test: running the pin capacitance decks of two cells at tt"
set caps [lipole::pins::capacitances {INVx1_ASAP7_75t_R NAND2x2_ASAP7_75t_L} tt]

test pins-1.1 {every input pin has a rise and a fall capacitance} -body {
    list [dict keys [dict get $caps INVx1_ASAP7_75t_R]] [dict keys [dict get $caps NAND2x2_ASAP7_75t_L]] \
        [dict keys [dict get $caps INVx1_ASAP7_75t_R A]]
} -result {A {B A} {rise fall}}

# A second run with four times the edge time must give the same charge over
# the swing within 10%, which a factor of 2 or a lost edge would break.
test pins-1.2 {a slower edge gives the inverter's capacitance within 10%} -body {
    set saved $lipole::pins::edge
    set lipole::pins::edge 40e-12
    set slow [lipole::pins::capacitances INVx1_ASAP7_75t_R tt]
    set lipole::pins::edge $saved
    set far {}
    foreach edge {rise fall} {
        set fast_value [dict get $caps INVx1_ASAP7_75t_R A $edge]
        set slow_value [dict get $slow INVx1_ASAP7_75t_R A $edge]
        if {[helpers::relative $slow_value $fast_value] > 0.10} { lappend far $edge $fast_value $slow_value }
    }
    set far
} -result {}

# Read pin capacitance rows
test pins-2.1 {a row with a missing value fails} -setup {
    set path [makeFile "6.1E-16" short.txt]
} -body {
    lipole::pins::read $path {inputs A}
} -cleanup {
    removeFile short.txt
} -returnCodes error -match glob -result {*expected 2 values, found 1}

test pins-2.2 {a garbled value fails} -setup {
    set path [makeFile "6.1E-16 6.O1E-16" garbled.txt]
} -body {
    lipole::pins::read $path {inputs A}
} -cleanup {
    removeFile garbled.txt
} -returnCodes error -match glob -result {unparsed line 1 of *}

test pins-2.3 {a capacitance that is not positive fails} -setup {
    set path [makeFile "6.1E-16 0.0E+00" zero.txt]
} -body {
    lipole::pins::read $path {inputs A}
} -cleanup {
    removeFile zero.txt
} -returnCodes error -match glob -result {*pin A has no positive capacitance}

test pins-2.4 {values are given in fF} -setup {
    set path [makeFile "6.1E-16 6.3E-16" good.txt]
} -body {
    lipole::pins::read $path {inputs A}
} -cleanup {
    removeFile good.txt
} -result {A {rise 0.61 fall 0.63}}

# Find and trim the kit Liberty
test kitlib-1.1 {the inverter's tt Liberty is the RVT INVBUF file of TT} -body {
    file tail [lipole::kitlib::file_of INVx1_ASAP7_75t_R tt]
} -match glob -result {asap7sc7p5t_INVBUF_RVT_TT_nldm_*}

test kitlib-1.2 {a cell that no file holds fails} -body {
    lipole::kitlib::file_of NOCELLx1_ASAP7_75t_R tt
} -returnCodes error -match glob -result {cell NOCELLx1_ASAP7_75t_R at tt: 0 kit Liberty files hold it in *}

# The group ends at its own closing brace, past a brace in a quoted string
test kitlib-1.3 {a cell group is cut at its closing brace} -body {
    set text "library (x) \{\n  cell (A) \{\n    pin (Y) \{ function : \"\{\"; \}\n  \}\n  cell (B) \{ \}\n\}\n"
    lipole::kitlib::group $text A
} -result "cell (A) \{\n    pin (Y) \{ function : \"\{\"; \}\n  \}"

test kitlib-1.4 {a group that does not close fails} -body {
    lipole::kitlib::group "  cell (A) \{ pin (Y) \{ \}" A
} -returnCodes error -result {cell A: its group does not close}

test kitlib-2.1 {the trimmed NAND file holds NAND2x2 and no FAx1, and OpenSTA reads it without a warning} -body {
    set paths [lipole::kitlib::trimmed NAND2x2_ASAP7_75t_L tt]
    set text [lipole::read_file [lindex $paths 0]]
    set script [makeFile "read_liberty [lindex $paths 0]\nputs lipole-read" read_trimmed.tcl]
    set output [exec sta -no_init -exit $script 2>@1]
    list [llength $paths] [expr {[string first "cell (NAND2x2_ASAP7_75t_L)" $text] >= 0}] \
        [expr {[string first "cell (FAx1_ASAP7_75t_L)" $text] >= 0}] \
        [regexp -line {^(Warning|Error)} $output] [regexp -line {^lipole-read$} $output]
} -result {1 1 0 0 1}

# Read OpenSTA logs
test netflow-1.1 {a clean log gives each sink's wire delay} -body {
    lipole::netflow::read_log [file join $helpers::cases sta_logs clean.log]
} -result {problems {} wires {r1/A 2.7500 r2/B 4.1250}}

test netflow-1.2 {a warning line is a problem} -body {
    dict get [lipole::netflow::read_log [file join $helpers::cases sta_logs warning.log]] problems
} -result {{Warning 1212: some.lib line 10, timing group from output port.}}

test netflow-1.3 {a log that stops before its end is a problem} -body {
    dict get [lipole::netflow::read_log [file join $helpers::cases sta_logs stopped.log]] problems
} -match glob -result {{OpenSTA stopped before the end of sta/read_net.tcl; log *stopped.log}}

test netflow-1.4 {a missing log fails} -body {
    lipole::netflow::read_log [file join $helpers::cases sta_logs absent.log]
} -returnCodes error -match glob -result {cannot read *absent.log}

helpers::finish
