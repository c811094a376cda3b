# Output capacitance, coupling and gate ramp tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require lipole
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
helpers::isolate electrical

set target [lipole::deck::kit_target tt]
set inverter [helpers::topology INVx1_ASAP7_75t_R]
set inverter_arc {id A->Y pin A output Y when {} sense negative_unate pullup {A 0} pulldown {A 1}}
set inverter_stage {kind single gate A}
set slews {5e-12 20e-12 320e-12}
set loads {0.72e-15 5.76e-15 46.08e-15}

# Find the BUFx8 arc and its stage from the cell's own logic runs
set buffer_run [helpers::cell_run $target BUFx8_ASAP7_75t_SL]
set buffer [dict get $buffer_run topology]
set buffer_arc [lindex [dict get $buffer_run arcs] 0]
set buffer_stage [lipole::logic::stage $buffer $buffer_arc \
    [dict get $buffer_run truth] [dict get $buffer_run nets]]

# Split a deck's text into lines
proc deck_lines {deck} {
    return [split [dict get $deck text] \n]
}

# Find a case file
proc case_path {name} {
    return [file join $helpers::cases $name]
}

# Build the outcap deck of INVx1
set inverter_outcap [lipole::deck::outcap $target $inverter $inverter_arc $inverter_stage]

test electrical-1.1 {the outcap deck's title names the cell, the arc and the corner} -body {
    set lines [deck_lines $inverter_outcap]
    list [dict get $inverter_outcap name] [lindex $lines 0] \
        [expr {".option rshunt=1e10" in $lines}] [dict get $inverter_outcap outputs]
} -result {outcap_INVx1_ASAP7_75t_R_tt_A_Y {lipole output capacitance: INVx1_ASAP7_75t_R A->Y at tt, output Y and its coupling to gate A at the pull-down and pull-up vectors} 1 {outcap.txt 1}}

test electrical-1.2 {the free output takes the injected current and the held output the gate's AC} -body {
    set lines [deck_lines $inverter_outcap]
    list [lsearch -inline $lines iinject*] [lsearch -inline $lines vgate*] \
        [lsearch -inline $lines vin_a*] [lsearch -inline $lines xoutput*] \
        [lsearch -inline $lines xcoupling*]
} -result {{iinject 0 out dc 0 ac 1} {vgate gate 0 dc 0.7 ac 1} {vin_a in_a 0 dc 0.7} {xoutput 0 vdd in_a out INVx1_ASAP7_75t_R} {xcoupling 0 vdd gate held INVx1_ASAP7_75t_R}}

# The pull-down vector holds A at the supply and Y at 0, the pull-up's the reverse.
test electrical-1.3 {the two AC analyses run at 1 GHz at the pull-down and then the pull-up vector} -body {
    set lines [deck_lines $inverter_outcap]
    set analyses [lsearch -all $lines "ac lin 1 1e9 1e9"]
    list [llength $analyses] [lsearch -all -inline $lines "alter *"]
} -result {2 {{alter vin_a dc = 0.7} {alter vgate dc = 0.7} {alter vheld dc = 0} {alter vin_a dc = 0} {alter vgate dc = 0} {alter vheld dc = 0.7}}}

# Build the outcap deck of BUFx8 A->Y, two-stage on net 4 (node N_M0_d)
set buffer_outcap [lipole::deck::outcap $target $buffer $buffer_arc $buffer_stage]

test electrical-2.1 {BUFx8 A->Y is two-stage on net 4} -body {
    list [dict get $buffer_arc id] $buffer_stage
} -result {A->Y {kind two-stage gate 4}}

# Net 4 is high while the pull-down of Y conducts, so the source sits at the
# supply at the pull-down vector and at 0 at the pull-up vector.
test electrical-2.2 {the BUFx8 outcap deck drives the exposed net 4 with the AC source} -body {
    set lines [deck_lines $buffer_outcap]
    set exposed [lipole::build_dir netlists BUFx8_ASAP7_75t_SL_nets_4.sp]
    set netlist [split [lipole::read_file $exposed] \n]
    list [expr {".include $exposed" in $lines}] \
        [regexp -all -inline {\S+} [lsearch -inline -regexp $netlist {^\.subckt BUFx8_ASAP7_75t_SL_nets_4 }]] \
        [lsearch -inline $lines xcoupling*] [lsearch -inline $lines xoutput*] \
        [lsearch -all -inline $lines "alter vgate *"]
} -result {1 {.subckt BUFx8_ASAP7_75t_SL_nets_4 VSS VDD A Y N_M0_d} {xcoupling 0 vdd in_a held gate BUFx8_ASAP7_75t_SL_nets_4} {xoutput 0 vdd in_a out open_gate BUFx8_ASAP7_75t_SL_nets_4} {{alter vgate dc = 0.7} {alter vgate dc = 0}}}

# Build the gateramp deck of BUFx8 A->Y at 20 ps
set buffer_gateramp [lipole::deck::gateramp $target $buffer $buffer_arc $buffer_stage 20e-12 $loads]

# The input ramps over slew / 0.8 from 20 ps on; A falls on the output's fall.
test electrical-3.1 {the gateramp deck ramps A over slew / 0.8 on both edges at every load} -body {
    set lines [deck_lines $buffer_gateramp]
    list [lsearch -all -inline $lines "alter cload*"] [lsort -unique [lsearch -all -inline $lines "alter @vin*"]]
} -result {{{alter cload = 0.72e-15} {alter cload = 0.72e-15} {alter cload = 5.76e-15} {alter cload = 5.76e-15} {alter cload = 46.08e-15} {alter cload = 46.08e-15}} {{alter @vin[pwl] = [ 0 0 20e-12 0 4.5e-11 0.7 ]} {alter @vin[pwl] = [ 0 0.7 20e-12 0.7 4.5e-11 0 ]}}}

# Net 4 rises for a falling output: the 5% level sits at 0.035 V; it falls for
# a rising output: the 95% level sits at 0.035 V as well.
test electrical-3.2 {the gateramp deck loads Y and reads net 4 at each level from the input's 50% point} -body {
    set lines [deck_lines $buffer_gateramp]
    list [lsearch -inline $lines xdut*] [llength [lsearch -all $lines "meas tran t_*"]] \
        [lsearch -inline $lines "meas tran t_1_fall_1 *"] [lsearch -inline $lines "meas tran t_3_rise_11 *"] \
        [dict get $buffer_gateramp outputs]
} -result {{xdut 0 vdd in out BUFx8_ASAP7_75t_SL} 66 {meas tran t_1_fall_1 trig v(in) val=0.35 fall=1 targ v(xdut.n_m0_d) val=0.035 rise=1} {meas tran t_3_rise_11 trig v(in) val=0.35 rise=1 targ v(xdut.n_m0_d) val=0.035 fall=1} {gateramp.txt 1}}

test electrical-3.3 {a single-stage arc has no gate ramp} -body {
    lipole::deck::gateramp $target $inverter $inverter_arc $inverter_stage 20e-12 $loads
} -returnCodes error -result {INVx1_ASAP7_75t_R A->Y: the gate A is not the internal net of a two-stage arc}

# Check the readers on case files
test electrical-4.1 {a made-up row gives its values in fF} -body {
    lipole::electrical::read_outcap [case_path electrical_outcap.txt] made_up
} -result {output_fF {pulldown 0.3 pullup 0.25} coupling_fF {pulldown 0.2 pullup 0.15} joints_fF {}}

test electrical-4.2 {a garbled outcap file fails with the deck's name} -body {
    lipole::electrical::read_outcap [case_path electrical_garbled.txt] outcap_garbled
} -returnCodes error -match glob -result {deck outcap_garbled: unparsed line 2 of *electrical_garbled.txt: *2.95O00E-16*}

test electrical-4.3 {a missing outcap file fails with the deck's name} -body {
    lipole::electrical::read_outcap [case_path electrical_missing.txt] outcap_missing
} -returnCodes error -match glob -result {deck outcap_missing: cannot read *electrical_missing.txt}

test electrical-4.4 {a negative output capacitance fails with the deck's name} -body {
    lipole::electrical::read_outcap [case_path electrical_nonpositive.txt] outcap_negative
} -returnCodes error -result {deck outcap_negative: output_fF at the pullup vector is -2.95200E-16, not positive}

test electrical-4.5 {a garbled gateramp file fails with the deck's name} -body {
    lipole::electrical::read_gateramp [case_path electrical_garbled.txt] gateramp_garbled {5.76e-15}
} -returnCodes error -match glob -result {deck gateramp_garbled: unparsed line 2 of *electrical_garbled.txt: *}

test electrical-4.6 {a gateramp row of the wrong length fails with the deck's name} -body {
    lipole::electrical::read_gateramp [case_path electrical_outcap.txt] gateramp_short $loads
} -returnCodes error -match glob -result {deck gateramp_short: *electrical_outcap.txt holds 4 values, not the 66 of one row}

test electrical-4.7 {a gate net that passes a level before the one below fails} -body {
    set row [list 1 2 3 4 5 5 7 8 9 10 11  1 2 3 4 5 6 7 8 9 10 11]
    set path [makeFile [join $row] gateramp_flat.txt]
    lipole::electrical::read_gateramp $path gateramp_flat {5.76e-15}
} -returnCodes error -result {deck gateramp_flat: the gate net passes 0.5 of its swing at 5 s, not after the level below (5 s), at load 5.76e-15 on the fall edge}

test electrical-4.8 {a row of ascending times gives both edges at the load} -body {
    set row [list 1 2 3 4 5 6 7 8 9 10 11  2 3 4 5 6 7 8 9 10 11 12]
    set path [makeFile [join $row] gateramp_good.txt]
    dict get [lipole::electrical::read_gateramp $path gateramp_good {5.76e-15}] 5.76e-15 rise
} -result {2 3 4 5 6 7 8 9 10 11 12}

# Run the decks at tt
puts "electrical.test: running the outcap deck of INVx1_ASAP7_75t_R A->Y and the gateramp deck\
    of BUFx8_ASAP7_75t_SL A->Y at tt"
lipole::run::batch [list $inverter_outcap $buffer_gateramp] [dict get $target runs]

# The probe gave 0.2985 fF (output) and 0.2108 fF (coupling) with A at 0, the
# pull-up vector, and 0.2952 fF and 0.2085 fF with A at the supply.
test electrical-5.1 {INVx1 A->Y output and coupling capacitance within 5% of the probe} -body {
    set measured [lipole::electrical::outcap $target $inverter $inverter_arc $inverter_stage]
    puts "electrical.test: INVx1_ASAP7_75t_R A->Y at tt: $measured"
    set probe {output_fF {pulldown 0.2952 pullup 0.2985} coupling_fF {pulldown 0.2085 pullup 0.2108}}
    set wrong {}
    dict for {quantity values} $probe {
        dict for {network expected} $values {
            set value [dict get $measured $quantity $network]
            if {[helpers::relative $value $expected] > 0.05} {
                lappend wrong "$quantity $network $value fF against $expected fF"
            }
        }
    }
    set wrong
} -result {}

set ramps [lipole::electrical::gateramp $target $buffer $buffer_arc $buffer_stage $slews $loads]
puts "electrical.test: BUFx8_ASAP7_75t_SL A->Y net 4 at tt: $ramps"

test electrical-5.2 {the waveform holds both edges at every slew and load} -body {
    set missing {}
    foreach slew $slews {
        foreach load $loads {
            if {[lsort [dict keys [dict get $ramps $slew $load]]] ne {fall rise}} { lappend missing "$slew $load" }
        }
    }
    set missing
} -result {}

test electrical-5.3 {net 4 passes its middle after the input does on every run} -body {
    set early {}
    foreach slew $slews {
        foreach load $loads {
            foreach edge {fall rise} {
                set middle [lindex [dict get $ramps $slew $load $edge] 5]
                if {$middle <= 0.0} { lappend early "$slew $load $edge $middle" }
            }
        }
    }
    set early
} -result {}

test electrical-5.4 {net 4's 10% to 90% time rises with the input slew on both edges} -body {
    lmap edge {fall rise} {
        set values [lmap slew $slews {
            set times [dict get $ramps $slew 5.76e-15 $edge]
            expr {[lindex $times 9] - [lindex $times 1]}
        }]
        expr {[lsort -real $values] eq $values && [llength [lsort -unique -real $values]] == 3}
    }
} -result {1 1}

# Ask for a 90% point above the supply, which the gate net never reaches
test electrical-5.5 {a measure that fails makes the run fail with the deck's name} -body {
    set deck [lipole::deck::gateramp $target $buffer $buffer_arc $buffer_stage 20e-12 {5.76e-15}]
    dict set deck text [string map {val=0.665 val=0.8} [dict get $deck text]]
    dict set deck name gateramp_unreached
    lipole::run::batch [list $deck] [dict get $target runs]
} -returnCodes error -match glob -result {deck gateramp_unreached: error line in log *measure*}

# Build the gatecap decks of BUFx8 A->Y and XOR2xp5 A->Y/!B
set buffer_gatecap [lipole::deck::gatecap $target $buffer $buffer_arc $buffer_stage]
set xor [helpers::topology XOR2xp5_ASAP7_75t_R]
set xor_arc {id A->Y/!B pin A output Y when !B sense positive_unate pulldown {A 0 B 0} pullup {A 1 B 0}}
set xor_gatecap [lipole::deck::gatecap $target $xor $xor_arc {kind two-stage gate 5}]

test electrical-6.1 {the gatecap deck's title names the cell, the arc, the gate net and the corner} -body {
    set lines [deck_lines $buffer_gatecap]
    list [dict get $buffer_gatecap name] [lindex $lines 0] \
        [expr {".option rshunt=1e10" in $lines}] [dict get $buffer_gatecap outputs]
} -result {gatecap_BUFx8_ASAP7_75t_SL_tt_A_Y {lipole gate net capacitance: BUFx8_ASAP7_75t_SL A->Y at tt, gate net 4 whole and its coupling to input A and output Y at the pull-down and pull-up vectors} 1 {gatecap.txt 1}}

test electrical-6.2 {the one instance has net 4 as its extra port and takes the injected current there} -body {
    set lines [deck_lines $buffer_gatecap]
    set exposed [lipole::build_dir netlists BUFx8_ASAP7_75t_SL_nets_4.sp]
    list [expr {".include $exposed" in $lines}] [llength [lsearch -all $lines x*]] \
        [lsearch -inline $lines xdut*] [lsearch -inline $lines iinject*]
} -result {1 1 {xdut 0 vdd in_a held gate BUFx8_ASAP7_75t_SL_nets_4} {iinject 0 gate dc 0 ac 1}}

# The pull-down vector of BUFx8 A->Y holds A and Y at 0, the pull-up's both
# at the supply; net 4 has no source of its own.
test electrical-6.3 {the BUFx8 gatecap deck holds A and Y at each vector's levels} -body {
    set lines [deck_lines $buffer_gatecap]
    list [lsearch -all -inline $lines v*] [llength [lsearch -all $lines "ac lin 1 1e9 1e9"]] \
        [lsearch -all -inline $lines "alter *"]
} -result {{{vsup vdd 0 0.70} {vin_a in_a 0 dc 0} {vheld held 0 dc 0}} 2 {{alter vin_a dc = 0} {alter vheld dc = 0} {alter vin_a dc = 0.7} {alter vheld dc = 0.7}}}

# The side input B of XOR2xp5 A->Y/!B stays at 0 on both vectors.
test electrical-6.4 {the XOR2xp5 gatecap deck holds the side input and exposes net 5} -body {
    set lines [deck_lines $xor_gatecap]
    list [lsearch -inline $lines xdut*] [lsearch -all -inline $lines "vin_*"] \
        [lsearch -all -inline $lines "alter *"]
} -result {{xdut 0 vdd in_a in_b held gate XOR2xp5_ASAP7_75t_R_nets_5} {{vin_a in_a 0 dc 0} {vin_b in_b 0 dc 0}} {{alter vin_a dc = 0} {alter vin_b dc = 0} {alter vheld dc = 0} {alter vin_a dc = 0.7} {alter vin_b dc = 0} {alter vheld dc = 0.7}}}

test electrical-6.5 {the gatecap deck reads the net's whole capacitance and both couplings at both vectors} -body {
    set lines [deck_lines $buffer_gatecap]
    list [lsort -unique [lsearch -all -inline $lines "let *"]] [lsearch -inline $lines "echo *"]
} -result {{{let input = imag(i(vin_a)/v(gate))/(2*pi*1e9)} {let output = imag(i(vheld)/v(gate))/(2*pi*1e9)} {let whole = imag(1/v(gate))/(2*pi*1e9)}} {echo "$gate_pulldown $gate_pullup $input_pulldown $input_pullup $output_pulldown $output_pullup" > gatecap.txt}}

test electrical-6.6 {a single-stage arc has no gatecap deck} -body {
    lipole::deck::gatecap $target $inverter $inverter_arc $inverter_stage
} -returnCodes error -result {INVx1_ASAP7_75t_R A->Y: the gate A is not the internal net of a two-stage arc}

test electrical-6.7 {a two-stage arc gated by a port has no gatecap deck} -body {
    lipole::deck::gatecap $target $buffer $buffer_arc {kind two-stage gate A}
} -returnCodes error -result {BUFx8_ASAP7_75t_SL A->Y: the gate A is not the internal net of a two-stage arc}

# Check the gatecap reader on case files
test electrical-7.1 {a made-up gatecap row gives its values in fF} -body {
    lipole::electrical::read_gatecap [case_path gatecap_good.txt] made_up
} -result {gate_fF {pulldown 3.6 pullup 3.8} input_fF {pulldown 0.28 pullup 0.29} output_fF {pulldown 1.4 pullup 1.45}}

test electrical-7.2 {a short gatecap row fails with the deck's name} -body {
    lipole::electrical::read_gatecap [case_path gatecap_short.txt] gatecap_short
} -returnCodes error -match glob -result {deck gatecap_short: *gatecap_short.txt holds 4 values, not the 6 of one row}

test electrical-7.3 {a garbled gatecap value fails with the deck's name} -body {
    lipole::electrical::read_gatecap [case_path gatecap_garbled.txt] gatecap_garbled
} -returnCodes error -match glob -result {deck gatecap_garbled: unparsed line 2 of *gatecap_garbled.txt: *1.45O00E-15*}

test electrical-7.4 {a gate net capacitance of zero fails with the deck's name} -body {
    lipole::electrical::read_gatecap [case_path gatecap_nonpositive.txt] gatecap_zero
} -returnCodes error -result {deck gatecap_zero: gate_fF at the pullup vector is 0.00000E+00, not positive}

test electrical-7.5 {a missing gatecap file fails with the deck's name} -body {
    lipole::electrical::read_gatecap [case_path gatecap_missing.txt] gatecap_missing
} -returnCodes error -match glob -result {deck gatecap_missing: cannot read *gatecap_missing.txt}

# Run the BUFx8 gatecap and outcap decks at tt
puts "electrical.test: running the gatecap and outcap decks of BUFx8_ASAP7_75t_SL A->Y at tt"
lipole::run::batch [list $buffer_gatecap $buffer_outcap] [dict get $target runs]
set gate_values [lipole::electrical::gatecap $target $buffer $buffer_arc $buffer_stage]
set output_values [lipole::electrical::outcap $target $buffer $buffer_arc $buffer_stage]
puts "electrical.test: BUFx8_ASAP7_75t_SL A->Y net 4 at tt: $gate_values"
puts "electrical.test: BUFx8_ASAP7_75t_SL A->Y output Y at tt: $output_values"

test electrical-8.1 {every capacitance of net 4 is positive} -body {
    set wrong {}
    dict for {quantity values} $gate_values {
        dict for {network value} $values {
            if {$value <= 0.0} { lappend wrong "$quantity $network $value fF" }
        }
    }
    set wrong
} -result {}

test electrical-8.2 {net 4's whole capacitance exceeds its couplings to A and Y together} -body {
    lmap network {pulldown pullup} {
        expr {[dict get $gate_values gate_fF $network] > \
            [dict get $gate_values output_fF $network] + [dict get $gate_values input_fF $network]}
    }
} -result {1 1}

# The outcap deck drives net 4 with a voltage and the gatecap deck injects a
# current into it. Both read the current in Y's held source per volt on net 4.
test electrical-8.3 {net 4's coupling to Y is within 10% of outcap's coupling at both vectors} -body {
    set wrong {}
    foreach network {pulldown pullup} {
        set value [dict get $gate_values output_fF $network]
        set expected [dict get $output_values coupling_fF $network]
        if {[helpers::relative $value $expected] > 0.10} {
            lappend wrong "$network $value fF against $expected fF"
        }
    }
    set wrong
} -result {}

helpers::finish
