# Liberty writer tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require lipole
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
helpers::isolate liberty

set cells {INVx1_ASAP7_75t_R NAND2x2_ASAP7_75t_L AOI22x1_ASAP7_75t_SL XOR2xp5_ASAP7_75t_R}
set target [lipole::deck::kit_target tt]

# Evaluate a Liberty function on one input vector
proc evaluate {function vector} {
    set words {}
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&|()01]} $function] {
        switch -exact -- $token {
            & { lappend words && }
            | { lappend words || }
            default {
                if {[dict exists $vector $token]} {
                    lappend words [dict get $vector $token]
                } else {
                    lappend words $token
                }
            }
        }
    }
    return [expr [join $words]]
}

# List the vectors where a function and a truth table disagree
proc mismatches {function truth output} {
    set wrong {}
    foreach entry $truth {
        lassign $entry vector levels
        if {[evaluate $function $vector] != [dict get $levels $output]} { lappend wrong $vector }
    }
    return $wrong
}

# Build a truth table of output Y from a Tcl expression over the inputs
proc table {inputs expression} {
    set truth {}
    foreach vector [lipole::logic::vectors $inputs] {
        dict with vector {}
        lappend truth [list $vector [list Y [expr $expression]]]
    }
    return $truth
}

# Read the kit header
puts "liberty.test: reading the kit header of INVx1_ASAP7_75t_R at tt"
set header [lipole::liberty::header INVx1_ASAP7_75t_R tt]

# Values written by hand from the header of the kit's tt file
test liberty-1.1 {the tt header gives the kit's thresholds} -body {
    helpers::sorted [dict get $header thresholds]
} -result [helpers::sorted {
    input_threshold_pct_rise 50 input_threshold_pct_fall 50
    output_threshold_pct_rise 50 output_threshold_pct_fall 50
    slew_lower_threshold_pct_rise 10 slew_lower_threshold_pct_fall 10
    slew_upper_threshold_pct_rise 90 slew_upper_threshold_pct_fall 90
    slew_derate_from_library 1
}]

test liberty-1.2 {the tt header gives the kit's units} -body {
    helpers::sorted [dict get $header units]
} -result [helpers::sorted {
    time_unit 1ps capacitive_load_unit {1 ff} voltage_unit 1V current_unit 1mA
    leakage_power_unit 1pW pulling_resistance_unit 1kohm
}]

test liberty-1.3 {the delay template gives the slews and loads of the kit's grid} -body {
    set template [dict get $header template]
    list [string match delay_template* [dict get $template name]] \
        [dict get $template variable_1] [dict get $template variable_2] \
        [dict get $template index_1] [dict get $template index_2]
} -result {1 input_net_transition total_output_net_capacitance {5 10 20 40 80 160 320}\
    {0.72 1.44 2.88 5.76 11.52 23.04 46.08}}

test liberty-1.4 {the header names the file it was read from} -body {
    file tail [dict get $header file]
} -match glob -result {asap7sc7p5t_INVBUF_RVT_TT_nldm_*}

test liberty-1.5 {a header without thresholds fails and names the file} -body {
    lipole::liberty::read_header [file join $helpers::cases liberty_no_thresholds.lib]
} -returnCodes error -match glob -result {*liberty_no_thresholds.lib: the header has no input_threshold_pct_rise,*}

test liberty-1.6 {a template without index_2 fails and names the file} -body {
    lipole::liberty::read_header [file join $helpers::cases liberty_no_index.lib]
} -returnCodes error -match glob -result {*liberty_no_index.lib: template delay_template_2x2 has no index_2}

test liberty-1.7 {a missing file fails and names it} -body {
    lipole::liberty::read_header [file join $helpers::cases liberty_absent.lib]
} -returnCodes error -match glob -result {cannot read *liberty_absent.lib}

test liberty-1.8 {a cell that no kit file holds fails} -body {
    lipole::liberty::header NOCELLx1_ASAP7_75t_R tt
} -returnCodes error -match glob -result {cell NOCELLx1_ASAP7_75t_R at tt: 0 kit Liberty files hold it in *}

# Read the area from the LEF
test liberty-2.1 {the inverter's area is 0.162 um by 0.27 um} -body {
    lipole::liberty::area INVx1_ASAP7_75t_R
} -result 0.04374

test liberty-2.2 {a macro that the LEF lacks fails and names the file} -body {
    lipole::liberty::area NOCELLx1_ASAP7_75t_R
} -returnCodes error -match glob -result {cell NOCELLx1_ASAP7_75t_R: no MACRO NOCELLx1_ASAP7_75t_R in *asap7sc7p5t_28_R_1x_*.lef}

test liberty-2.3 {a missing LEF fails and names its pattern} -setup {
    set saved $::env(FLOW_HOME)
    set ::env(FLOW_HOME) [makeDirectory empty_flow]
} -body {
    lipole::liberty::area INVx1_ASAP7_75t_SL
} -cleanup {
    set ::env(FLOW_HOME) $saved
    removeDirectory empty_flow
} -returnCodes error -match glob -result {cell INVx1_ASAP7_75t_SL: 0 LEF files match *empty_flow/platforms/asap7/lef/asap7sc7p5t_28_SL_1x_*.lef}

# Write functions of hand-made tables
test liberty-3.1 {a majority table gives a sum of three products} -body {
    lipole::liberty::function {cell made_up inputs {A B CI}} [table {A B CI} {$A + $B + $CI >= 2}] Y
} -result {(A&B)|(A&CI)|(B&CI)}

test liberty-3.2 {an output that is never high is the constant 0} -body {
    lipole::liberty::function {cell made_up inputs {A B}} [table {A B} 0] Y
} -result 0

test liberty-3.3 {a NOR of two ANDs is written as the negation of its zeros} -body {
    lipole::liberty::function {cell made_up inputs {B2 B1 A2 A1}} \
        [table {B2 B1 A2 A1} {!(($A1 && $A2) || ($B1 && $B2))}] Y
} -result {!((A1&A2)|(B1&B2))}

test liberty-3.4 {a table that lacks a vector fails} -body {
    lipole::liberty::function {cell made_up inputs {A B}} [lrange [table {A B} {$A}] 1 end] Y
} -returnCodes error -result {made_up: the truth table has 3 vectors, not 4}

# Write the functions of the simulated cells
puts "liberty.test: running the logic of [llength $cells] cells at tt"
set functions {}
foreach cell $cells {
    set run [helpers::cell_run $target $cell $cells]
    dict set functions $cell [lipole::liberty::function [dict get $run topology] [dict get $run truth] Y]
}

set number 0
foreach cell $cells {
    test liberty-4.[incr number] "the function of $cell holds on every vector of its run" -body {
        set run [helpers::cell_run $target $cell $cells]
        mismatches [dict get $functions $cell] [dict get $run truth] Y
    } -result {}
}

# Functions written by hand from the cells' names
test liberty-4.5 {the four functions read as the cells' names say} -body {
    dict values $functions
} -result {!A !A|!B !((A1&A2)|(B1&B2)) (A&!B)|(!A&B)}

# Write SDF conditions
test liberty-5.1 {a when of three pins gives three SDF terms} -body {
    lipole::liberty::sdf_cond B1&!A2&!A1
} -result {B1 == 1'b1 && A2 == 1'b0 && A1 == 1'b0}

test liberty-5.2 {a single pin gives a single term} -body {
    lipole::liberty::sdf_cond !B
} -result {B == 1'b0}

test liberty-5.3 {an empty when gives an empty condition} -body {
    lipole::liberty::sdf_cond {}
} -result {}

test liberty-5.4 {a when that is not a product fails} -body {
    lipole::liberty::sdf_cond A|B
} -returnCodes error -result {when 'A|B' is not a product of pins and negated pins}

# Run the inverter's leakage deck
puts "liberty.test: running the leakage deck of INVx1_ASAP7_75t_R at tt"
set inverter [helpers::topology INVx1_ASAP7_75t_R]
set leakage_deck [lipole::deck::leakage $target $inverter]

test liberty-6.1 {the leakage deck has a title, the shunt, the corner and a supply for each vector} -body {
    set lines [split [dict get $leakage_deck text] \n]
    list [string match {lipole leakage: INVx1_ASAP7_75t_R at tt*} [lindex $lines 0]] \
        [expr {".option rshunt=1e13" in $lines}] [expr {".temp 25" in $lines}] \
        [llength [lsearch -all -regexp $lines {^vsupply\d+ supply\d+ 0 0.70$}]]
} -result {1 1 1 2}

test liberty-6.2 {the inverter draws leakage on both vectors} -body {
    set powers [lipole::liberty::leakage $target $inverter]
    list [lmap entry $powers {lindex $entry 0}] \
        [lmap entry $powers {expr {[lindex $entry 1] > 0.0}}]
} -result {{{A 0} {A 1}} {1 1}}

test liberty-6.3 {a garbled output fails} -setup {
    set path [makeFile "0.00000000e+00 5.0O4e-11 5.54e-11" leakage_garbled.txt]
} -body {
    lipole::liberty::read_leakage $path {{A 0} {A 1}} 0.70
} -cleanup {
    removeFile leakage_garbled.txt
} -returnCodes error -match glob -result {unparsed line 1 of *leakage_garbled.txt: *}

test liberty-6.4 {an output short of a vector fails} -setup {
    set path [makeFile "0.00000000e+00 5.04e-11" leakage_short.txt]
} -body {
    lipole::liberty::read_leakage $path {{A 0} {A 1}} 0.70
} -cleanup {
    removeFile leakage_short.txt
} -returnCodes error -match glob -result {*leakage_short.txt: expected one row of 3 values}

test liberty-6.5 {a missing output fails} -body {
    lipole::liberty::read_leakage [file join [temporaryDirectory] leakage_absent.txt] {{A 0} {A 1}} 0.70
} -returnCodes error -match glob -result {cannot read *leakage_absent.txt}

test liberty-6.6 {powers are the supply times the current, in pW} -setup {
    set path [makeFile "0.00000000e+00 5.0e-11 2.0e-11" leakage_good.txt]
} -body {
    lipole::liberty::read_leakage $path {{A 0} {A 1}} 0.70
} -cleanup {
    removeFile leakage_good.txt
} -result {{{A 0} 35} {{A 1} 14}}

test liberty-6.7 {the leakage groups are the mean and one when for each vector} -body {
    lipole::liberty::leakage_groups {{{B 0 A 1} 30} {{B 1 A 1} 50}}
} -result {cell_leakage_power 40 leakage {{!B&A 30} {B&A 50}}}

# Write a library of made-up cells
# The tables are made up by hand, 2 x 2 on the template's outer points. The
# XOR2's arc from B has no tables, so it must not be written.
proc made_up_arc {pin sense when} {
    return [dict create output Y related_pin $pin timing_sense $sense when $when \
        sdf_cond [lipole::liberty::sdf_cond $when] index_1 {5 320} index_2 {0.72 46.08} \
        cell_rise {{6.5 80.25} {31 110}} cell_fall {{5.75 61.5} {27 95}} \
        rise_transition {{7 140} {52 151}} fall_transition {{6 105.125} {48 118}}]
}

set inverter_cell [dict create name INVx1_ASAP7_75t_R area 0.04374 cell_leakage_power 37.5 \
    leakage {{!A 35} {A 40}} \
    pins {
        A {direction input capacitance 0.62 rise_capacitance 0.61 fall_capacitance 0.63}
        Y {direction output function !A}
    } timing [list [made_up_arc A negative_unate {}]]]
set xor_cell [dict create name XOR2xp5_ASAP7_75t_R area 0.08748 cell_leakage_power 52 \
    leakage {{!A&!B 45} {!A&B 50} {A&!B 55} {A&B 58}} \
    pins {
        A {direction input capacitance 0.55 rise_capacitance 0.54 fall_capacitance 0.56}
        B {direction input capacitance 0.71 rise_capacitance 0.7 fall_capacitance 0.72}
        Y {direction output function (A&!B)|(!A&B)}
    } timing [list [made_up_arc A positive_unate !B] [made_up_arc A negative_unate B] \
        [dict create output Y related_pin B timing_sense positive_unate when !A index_1 {5 320} \
            index_2 {0.72 46.08}]]]

puts "liberty.test: writing a library of two made-up cells and reading it with OpenSTA and Yosys"
set library [file join [temporaryDirectory] lipole_tt.lib]
lipole::liberty::write $library tt $header [list $inverter_cell $xor_cell] \
    "lipole::liberty::write from made-up cells (tests/liberty.test)"
set text [lipole::read_file $library]

test liberty-7.1 {the library starts with its generator and is named by the corner} -body {
    lrange [split $text \n] 0 2
} -result [list "/* Generated by lipole::liberty::write from made-up cells (tests/liberty.test) */" \
    "library (lipole_tt) \{" "  delay_model : table_lookup;"]

test liberty-7.2 {the library holds the header's thresholds and units} -body {
    set missing {}
    dict for {name value} [dict get $header thresholds] {
        if {![regexp -line "^  $name : $value;$" $text]} { lappend missing $name }
    }
    dict for {name value} [dict get $header units] {
        if {$name eq "capacitive_load_unit"} {
            set line "  capacitive_load_unit ([join $value {, }]);"
        } else {
            set line "  $name : \"$value\";"
        }
        if {[string first $line\n $text] < 0} { lappend missing $name }
    }
    set missing
} -result {}

test liberty-7.3 {the library holds the corner's supply and temperature} -body {
    list [regexp -line {^  voltage_map \(VDD, 0.7\);$} $text] [regexp -line {^  voltage_map \(VSS, 0\);$} $text] \
        [regexp -line {^  nom_voltage : 0.7;$} $text] [regexp -line {^  nom_temperature : 25;$} $text] \
        [regexp -line {^  default_operating_conditions : lipole_tt;$} $text]
} -result {1 1 1 1 1}

test liberty-7.4 {the template carries the header's index} -body {
    regexp {lu_table_template \(lipole_delay_7x7\) \{\s*variable_1 : input_net_transition;\s*variable_2 : total_output_net_capacitance;\s*index_1 \("5, 10, 20, 40, 80, 160, 320"\);\s*index_2 \("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08"\);} $text
} -result 1

test liberty-7.5 {an arc with a when carries its SDF condition, and the arc without tables is left out} -body {
    list [regexp -all {sdf_cond : "B == 1'b0";} $text] [regexp -all {sdf_cond : "B == 1'b1";} $text] \
        [regexp -all {related_pin : "B";} $text] [regexp -all {timing \(\)} $text]
} -result {1 1 0 3}

test liberty-7.6 {OpenSTA reads the library with no warning or error} -body {
    set script [makeFile "read_liberty $library\nreport_lib_cell lipole_tt/XOR2xp5_ASAP7_75t_R\nputs lipole-read" \
        read_lipole.tcl]
    set output [exec sta -no_init -exit $script 2>@1]
    list [regexp -line {^(Warning|Error)} $output] [regexp -line {^lipole-read$} $output] \
        [regexp -all -line {^ A -> Y$} $output] [regexp -line {^ B -> Y$} $output] \
        [regexp -line {function=\(A\*!B\)\+\(!A\*B\)} $output]
} -result {0 1 2 0 1}

test liberty-7.7 {Yosys reads the library with no error} -body {
    set status [catch {exec yosys -p "read_liberty -lib $library" 2>@1} output]
    list $status [regexp -nocase -line {^ERROR} $output]
} -result {0 0}

test liberty-7.8 {a table with a row short of index_2 fails} -body {
    set arc [made_up_arc A negative_unate {}]
    dict set arc cell_fall {{5.75} {27 95}}
    lipole::liberty::write [file join [temporaryDirectory] short.lib] tt $header \
        [list [dict replace $inverter_cell timing [list $arc]]] "tests/liberty.test"
} -returnCodes error -result {cell INVx1_ASAP7_75t_R A->Y: a row of cell_fall has 1 values, not 2}

file delete $library
helpers::finish
