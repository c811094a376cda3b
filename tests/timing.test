# Timing model tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require lipole
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
helpers::isolate timing

# Falling output of the lag to a ramp of length T from 0, by its closed form:
# V = 0.7 - 0.7 (t - tau (1 - exp(-t / tau))) / T during the ramp, then a
# decay from V(T) with tau. A step is the limit T -> 0.
proc lag_output {t ramp tau} {
    if {$ramp <= 0.0} { return [expr {0.7 * exp(-$t / $tau)}] }
    if {$t <= $ramp} {
        return [expr {0.7 - 0.7 * ($t - $tau * (1.0 - exp(-$t / $tau))) / $ramp}]
    }
    return [expr {[lag_output $ramp $ramp $tau] * exp(-($t - $ramp) / $tau)}]
}

# Time at which the closed form falls to a level, by bisection
proc lag_time {level ramp tau} {
    set low 0.0
    set high [expr {$ramp + 50.0 * $tau}]
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[lag_output $middle $ramp $tau] > $level} { set low $middle } else { set high $middle }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Delay from the input's 50% point and 90% to 10% slew of the closed form
proc lag_edge {ramp tau} {
    set mid [lag_time 0.35 $ramp $tau]
    return [list [expr {$mid - 0.5 * $ramp}] [expr {[lag_time 0.07 $ramp $tau] - [lag_time 0.63 $ramp $tau]}]]
}

set supply 0.7
set record [helpers::linear_record 1000.0]
set load 10e-15
set tau [expr {1000.0 * ($load + 1e-15)}]

# Compare an integrated edge with the closed form
proc edge_against_lag {edge ramp} {
    global record supply load tau
    set begin 20e-12
    lassign [helpers::with_resistors {
        set circuit [lipole::timing::circuit $record $edge $supply 1.0 0.0]
        lipole::timing::integrate $circuit $load [expr {$begin + 0.5 * $ramp}] \
            [lipole::timing::ramp_wave $begin $ramp] {0.5 0.1 0.9}
    }] delay slew
    lassign [lag_edge $ramp $tau] exact_delay exact_slew
    return [list [expr {[helpers::relative $delay $exact_delay] < 1e-3}] \
        [expr {[helpers::relative $slew $exact_slew] < 1e-3}]]
}

# With 1 fF of output capacitance and 10 fF of load, RC = 11 ps
test timing-1.1 {a step into a capacitor gives R C ln 2 and R C ln 9 within 0.1%} -body {
    edge_against_lag fall 1e-16
} -result {1 1}

test timing-1.2 {a 40 ps ramp gives the closed form's delay and slew within 0.1%} -body {
    edge_against_lag fall 40e-12
} -result {1 1}

test timing-1.3 {a rising output gives the closed form of the mirrored lag} -body {
    edge_against_lag rise 40e-12
} -result {1 1}

# A waveform of three points on one straight line is that ramp, and the
# crossing times of the output at its levels follow the closed form
test timing-1.5 {a straight ramp given as a three-point waveform gives the closed form, with its crossing times} -body {
    set begin 20e-12
    set ramp 40e-12
    set wave [list [list $begin 0.0] [list [expr {$begin + 0.25 * $ramp}] 0.25] [list [expr {$begin + $ramp}] 1.0]]
    lassign [helpers::with_resistors {
        set circuit [lipole::timing::circuit $record fall $supply 1.0 0.0]
        lipole::timing::integrate $circuit $load [expr {$begin + 0.5 * $ramp}] $wave {0.5 0.1 0.9} {} {0.3 0.5}
    }] delay slew times
    lassign [lag_edge $ramp $tau] exact_delay exact_slew
    set at_half [expr {$begin + [lag_time 0.35 $ramp $tau]}]
    set at_third [expr {$begin + [lag_time 0.49 $ramp $tau]}]
    list [expr {[helpers::relative $delay $exact_delay] < 1e-3}] \
        [expr {[helpers::relative $slew $exact_slew] < 1e-3}] \
        [expr {[helpers::relative [lindex $times 0] $at_third] < 1e-3}] \
        [expr {[helpers::relative [lindex $times 1] $at_half] < 1e-3}]
} -result {1 1 1 1}

test timing-1.6 {a waveform held before its first point and after its last, linear between} -body {
    set wave {{10 0.0} {20 0.5} {40 1.0}}
    lmap t {0 10 15 20 30 40 50} { lipole::timing::share_at $wave $t }
} -result {0.0 0.0 0.25 0.5 0.75 1.0 1.0}

test timing-1.7 {a waveform whose times do not ascend fails} -body {
    lipole::timing::check_wave {{10 0.0} {10 0.5} {40 1.0}}
} -returnCodes error -result {the gate waveform's times must ascend, and 10 follows 10}

test timing-1.8 {a waveform of one point fails, and a garbled point fails} -body {
    list [catch {lipole::timing::check_wave {{10 0.0}}} one] $one \
        [catch {lipole::timing::check_wave {{10 0.0} {late 1.0}}} two] $two
} -result {1 {a gate waveform needs two points or more, not 1} 1 {a gate waveform point must be a time and a share, not "late 1.0"}}

# The edge needs about a hundred steps, so a limit of ten must stop it
test timing-1.4 {an edge that needs more steps than the limit fails} -body {
    set saved $lipole::timing::step_limit
    set lipole::timing::step_limit 10
    set code [catch {helpers::with_resistors {
        set circuit [lipole::timing::circuit $record fall $supply 1.0 0.0]
        lipole::timing::integrate $circuit $load 20e-12 [lipole::timing::ramp_wave 20e-12 1e-15] {0.5 0.1 0.9}
    }} message]
    set lipole::timing::step_limit $saved
    list $code $message
} -result {1 {the output did not pass its thresholds within 10 steps}}

# Compare the fitted inverter with ngspice
# A probe on INVx1_ASAP7_75t_R at tt with the output capacitance 0.2968 fF
# and the coupling 0.2097 fF (the means of its two vectors, by AC runs)
# gave delays within 2.2% and slews within 2.8% of ngspice into 1.44 fF.
set inverter_deck {
lipole timing test: INVx1_ASAP7_75t_R at tt, 20 ps input slew into 1.44 fF
.include @MODELS@
.temp 25
.include @NETLIST@
.option rshunt=1e10
vsup vdd 0 0.7
vin a 0 pwl(0 0 20p 0 45p 0.7)
cl y 0 1.44f
x1 0 vdd a y INVx1_ASAP7_75t_R
.control
tran 0.1p 400p
meas tran tin when v(a)=0.35 rise=1
meas tran tout when v(y)=0.35 fall=1
meas tran t90 when v(y)=0.63 fall=1
meas tran t10 when v(y)=0.07 fall=1
let delay = tout - tin
let slew = t10 - t90
echo "$&delay $&slew" > edge.txt
quit
.endc
.end
}

test timing-2.1 {the fitted inverter's falling edge is within 5% of ngspice} -body {
    puts "timing.test: fitting INVx1_ASAP7_75t_R at tt and running its edge in ngspice"
    lipole::flow::drivers INVx1_ASAP7_75t_R tt
    set model [lipole::driver::load [lipole::driver::path tt INVx1_ASAP7_75t_R fit]]
    set circuit [lipole::timing::circuit [dict get $model arcs A->Y] fall 0.7 0.2968 0.2097]
    lassign [lipole::timing::integrate $circuit 1.44e-15 32.5e-12 [lipole::timing::ramp_wave 20e-12 25e-12] {0.5 0.1 0.9}] delay slew
    set text [string map [list @MODELS@ [lipole::kit::models_file tt] \
        @NETLIST@ [dict get [lipole::kit::prepare INVx1_ASAP7_75t_R] netlist]] [string trimleft $inverter_deck]]
    set entry [lindex [lipole::run::batch [list [dict create name timing-inverter text $text \
        outputs {edge.txt 1}]]] 0]
    lassign [lindex [lipole::run::read_table [file join $entry edge.txt]] 0] reference_delay reference_slew
    list [expr {[helpers::relative $delay $reference_delay] < 0.05}] \
        [expr {[helpers::relative $slew $reference_slew] < 0.05}]
} -result {1 1}

helpers::finish
