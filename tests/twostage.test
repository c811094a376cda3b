# Two-stage arc tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require lipole
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
helpers::isolate twostage

set target [lipole::deck::kit_target tt]
set work [makeDirectory twostage-work]

# First stage of an arc of a cell at tt, with each network as {kind
# elements devices}, devices of each element in order
proc first_networks {cell id} {
    set run [helpers::cell_run $::target $cell {BUFx8_ASAP7_75t_SL XOR2xp5_ASAP7_75t_R}]
    foreach arc [dict get $run arcs] {
        if {[dict get $arc id] ne $id} continue
        set topology [dict get $run topology]
        dict set arc stage [lipole::logic::stage $topology $arc [dict get $run truth] [dict get $run nets]]
        set first [lipole::flow::first_stage $topology $arc [dict get $run truth] [dict get $run nets]]
        if {$first eq {}} { return {} }
        set result [list output [dict get $first output] gate [dict get $first stage gate]]
        foreach network {pulldown pullup} {
            set tree [dict get $first networks $network tree]
            set leaves [lipole::stack::leaves $tree]
            dict set result $network [list [dict get $tree kind] [lmap leaf $leaves {lipole::stack::name $leaf}] \
                [lmap leaf $leaves {lsort -dictionary [dict get $leaf devices]}]]
        }
        return $result
    }
    error "$cell has no arc $id"
}

# First stage walk
# BUFx8: net 4 is driven from A by NM0 and NM1 (NMOS, to VSS) and NM10 and
# NM11 (PMOS, to VDD); NM2 to NM9 and NM12 to NM19 form the output stage.
# XOR2xp5: net 5 is NOR(A, B), pulled down by NM0 on A and NM1 on B, and up
# by NM6 on B (5 to net 9) in series with NM5 on A (9 to VDD).
test twostage-1.1 {the first stage of BUFx8 drives net 4 from A with its four devices, and the output stage keeps its sixteen} -body {
    puts "twostage.test: walking the first stages of BUFx8_ASAP7_75t_SL and XOR2xp5_ASAP7_75t_R at tt"
    set first [first_networks BUFx8_ASAP7_75t_SL A->Y]
    set run [helpers::cell_run $target BUFx8_ASAP7_75t_SL]
    set arc [lindex [dict get $run arcs] 0]
    set networks [lipole::flow::networks [dict get $run topology] $arc [dict get $run truth] [dict get $run nets]]
    concat $first [list [llength [dict get [lindex [lipole::stack::leaves [dict get $networks pulldown tree]] 0] devices]] \
        [llength [dict get [lindex [lipole::stack::leaves [dict get $networks pullup tree]] 0] devices]]]
} -result {output 4 gate A pulldown {element A:4-VSS {{NM0 NM1}}} pullup {element A:4-VDD {{NM10 NM11}}} 8 8}

test twostage-1.2 {the first stages of XOR2xp5 drive net 5 from the switching pin, with the other one's devices held} -body {
    list [first_networks XOR2xp5_ASAP7_75t_R A->Y/!B] [first_networks XOR2xp5_ASAP7_75t_R B->Y/!A] \
        [first_networks XOR2xp5_ASAP7_75t_R A->Y/B]
} -result {{output 5 gate A pulldown {element A:5-VSS NM0} pullup {series {B:5-9 A:9-VDD} {NM6 NM5}}} {output 5 gate B pulldown {element B:5-VSS NM1} pullup {series {B:5-9 A:9-VDD} {NM6 NM5}}} {}}

# Stage by stage on linear stand-ins
# A buffer of two stand-in inverters (helpers::linear_current): A drives net
# 4 through 2 kohm, and net 4 drives Y through 1 kohm. Net 4 holds 3 fF in
# all, of which 0.3 fF couple it to A and 1 fF to Y; Y holds 1.5 fF of its
# own with net 4 held, and 4 fF of load. The circuit is linear, so a fine
# Runge-Kutta run of its two nodes is a second simulation.
proc inverter {input output resistance} {
    set result {}
    foreach {network rail} {pulldown VSS pullup VDD} {
        set tree [lipole::stack::tree [list [dict create kind element nets [list $rail $output] gates $input \
            devices M$network$output]] $output $rail]
        set name [lipole::stack::name [lindex [lipole::stack::leaves $tree] 0]]
        dict set result $network [dict create structure $tree capacitances_fF {} \
            devices [dict create $name [dict create parameters [dict create R $resistance]]]]
    }
    return $result
}

proc buffer_record {} {
    set output [inverter 4 Y 1000.0]
    set first [inverter A 4 2000.0]
    set record [dict create id A->Y pin A output Y stage {kind two-stage gate 4} \
        held {pulldown {4 1} pullup {4 0}} \
        pulldown [dict merge [dict get $output pulldown] {vector {A 0}}] \
        pullup [dict merge [dict get $output pullup] {vector {A 1}}] \
        first [dict create gate A output 4 held {pulldown {A 1} pullup {A 0}} \
            pulldown [dict merge [dict get $first pulldown] {vector {A 1}}] \
            pullup [dict merge [dict get $first pullup] {vector {A 0}}]]]
    return $record
}

proc buffer_context {edge} {
    set record [buffer_record]
    helpers::with_resistors {
        set circuit [lipole::timing::circuit $record $edge 0.7 1.5 1.0 {} {gate 3.0 input 0.3}]
        set settled [lipole::timing::settle $circuit]
    }
    return [dict create states [dict create A->Y [dict create record $record outcap {} ramps {}]] \
        thresholds {input_threshold_pct_rise 50 input_threshold_pct_fall 50 output_threshold_pct_rise 50
            output_threshold_pct_fall 50 slew_lower_threshold_pct_rise 10 slew_lower_threshold_pct_fall 10
            slew_upper_threshold_pct_rise 90 slew_upper_threshold_pct_fall 90 slew_derate_from_library 1} \
        circuits [dict create A->Y [dict create $edge $circuit]] settled [dict create A->Y [dict create $edge $settled]]]
}

# Runge-Kutta run of the buffer: {t Y} points, the input ramping over ramp
# from 20 ps, solving the two nodes' coupled capacitances at every stage
proc buffer_runge_kutta {edge ramp stop} {
    set h 0.01e-12
    set begin 20e-12
    lassign [expr {$edge eq "fall" ? {0.7 0.0} : {0.0 0.7}}] in_from in_to
    set node [expr {$in_from > 0.35 ? 0.0 : 0.7}]
    set y $in_from
    set c4 3e-15
    set cin 0.3e-15
    set cm 1e-15
    set cy 5.5e-15
    set slope [expr {($in_to - $in_from) / $ramp}]
    set derivative [list apply {{t node y begin ramp in_from slope c4 cin cm cy} {
        set moving [expr {$t > $begin && $t < $begin + $ramp}]
        set a [expr {$t <= $begin ? $in_from : ($moving ? $in_from + $slope * ($t - $begin) : $in_from + $slope * $ramp)}]
        set i1 [expr {(0.7 - $node - $a) / 2000.0 + $cin * ($moving ? $slope : 0.0)}]
        set i2 [expr {(0.7 - $y - $node) / 1000.0}]
        set determinant [expr {$c4 * $cy - $cm * $cm}]
        list [expr {($cy * $i1 + $cm * $i2) / $determinant}] [expr {($cm * $i1 + $c4 * $i2) / $determinant}]
    }}]
    set fixed [list $begin $ramp $in_from $slope $c4 $cin $cm $cy]
    set t 0.0
    set points {}
    while {$t < $stop} {
        lassign [{*}$derivative $t $node $y {*}$fixed] a1 b1
        set t2 [expr {$t + 0.5 * $h}]
        lassign [{*}$derivative $t2 [expr {$node + 0.5 * $h * $a1}] [expr {$y + 0.5 * $h * $b1}] {*}$fixed] a2 b2
        lassign [{*}$derivative $t2 [expr {$node + 0.5 * $h * $a2}] [expr {$y + 0.5 * $h * $b2}] {*}$fixed] a3 b3
        lassign [{*}$derivative [expr {$t + $h}] [expr {$node + $h * $a3}] [expr {$y + $h * $b3}] {*}$fixed] a4 b4
        set node [expr {$node + $h / 6.0 * ($a1 + 2 * $a2 + 2 * $a3 + $a4)}]
        set y [expr {$y + $h / 6.0 * ($b1 + 2 * $b2 + 2 * $b3 + $b4)}]
        set t [expr {$t + $h}]
        lappend points [list $t $y]
    }
    return $points
}

test twostage-2.1 {a buffer integrated stage by stage meets a Runge-Kutta run of its two coupled nodes on both edges} -body {
    puts "twostage.test: a stand-in buffer stage by stage against Runge-Kutta"
    set result {}
    foreach edge {fall rise} {
        set context [buffer_context $edge]
        set point [helpers::with_resistors {
            lipole::dcalc::drive $context A->Y $edge {slew_ps 16} {4e-15 0.0 0.0}
        }]
        set reference [buffer_runge_kutta $edge 20e-12 250e-12]
        set levels [expr {$edge eq "fall" ? {0.35 0.63 0.07} : {0.35 0.07 0.63}}]
        lassign [lmap level $levels {lipole::dcalc::passes $reference $level}] mid first last
        lappend result [expr {abs([dict get $point delay] - ($mid - 30e-12) * 1e12) < 0.02}] \
            [expr {abs([dict get $point slew] - ($last - $first) * 1e12) < 0.05}]
    }
    set result
} -result {1 1 1 1}

test twostage-2.2 {an input given as pairs that trace a straight ramp gives the ramp's figures within 0.01 ps} -body {
    set result {}
    foreach edge {fall rise} pairs {{{0 0.7} {20e-12 0.7} {40e-12 0}} {{0 0} {20e-12 0} {40e-12 0.7}}} {
        set context [buffer_context $edge]
        lassign [helpers::with_resistors {
            list [lipole::dcalc::drive $context A->Y $edge {slew_ps 16} {4e-15 0.0 0.0}] \
                [lipole::dcalc::drive $context A->Y $edge [list wave $pairs] {4e-15 0.0 0.0}]
        }] ramp wave
        lappend result [expr {abs([dict get $ramp delay] - [dict get $wave delay]) < 0.01}] \
            [expr {abs([dict get $ramp slew] - [dict get $wave slew]) < 0.01}]
    }
    set result
} -result {1 1 1 1}

test twostage-2.3 {a two-stage circuit given its gate net's whole capacitance alone fails naming the arc} -body {
    helpers::with_resistors { lipole::timing::circuit [buffer_record] fall 0.7 1.5 1.0 {} {gate 3.0} }
} -returnCodes error -result {A->Y: a two-stage arc integrated stage by stage needs its gate net's capacitances}

# First-stage families that cannot be read
proc first_part {folder text} {
    file mkdir $folder
    lipole::write_file [file join $folder deck.sp] "lipole supply family: BUFx8_ASAP7_75t_SL A->Y/first pulldown at tt\n* test\n"
    if {$text ne {}} { lipole::write_file [file join $folder sweep.txt] $text }
    return [dict create vector {A 1} tree {} devices {} supply $folder near $folder capacitances {}]
}

test twostage-3.1 {a first-stage family whose sweep is missing or garbled fails naming the deck} -body {
    set missing [first_part [file join $work missing] {}]
    set garbled [first_part [file join $work garbled] "0.0 0.7 0.0 1e-6\n0.01 0.7 x 1e-6\n"]
    list [catch {lipole::flow::prove_network tt $missing pulldown} one] \
        [string match "pulldown network, deck \"lipole supply family: BUFx8_ASAP7_75t_SL A->Y/first pulldown at tt\"*" $one] \
        [catch {lipole::flow::prove_network tt $garbled pulldown} two] \
        [string match "*lipole supply family: BUFx8_ASAP7_75t_SL A->Y/first pulldown at tt*unparsed line 2*" $two]
} -result {1 1 1 1}

# The fitted BUFx8 against its netlist
# An input that charges like an RC node (tau 15 ps, from 20 ps) drives
# BUFx8_ASAP7_75t_SL A->Y into 5.76 fF at tt. lipole integrates both stages
# from the pairs; ngspice runs the cell's netlist on the same pairs.
proc charging_pairs {} {
    set pairs {{0.0 0.0} {20e-12 0.0}}
    for {set step 1} {$step <= 150} {incr step} {
        set t [expr {$step * 1e-12}]
        lappend pairs [list [expr {20e-12 + $t}] [expr {0.7 * (1.0 - exp(-$t / 15e-12))}]]
    }
    return $pairs
}

proc charging_deck {topology pairs load} {
    set cell [dict get $topology cell]
    set ports [lipole::deck::port_nodes $topology {A 0} Y]
    set ports [lipole::reference::place $topology $ports A in]
    set points [join [lmap pair $pairs {format "%.6g %.6g" {*}$pair}]]
    set map [lipole::deck::common_map $::target $cell]
    set text [string map $map "lipole test: @CELL@ at @CORNER@ on an input that charges like an RC node
@HEADER@
.include @NETLIST@
.option rshunt=1e10
vsup vdd 0 @SUPPLY@
vin in 0 pwl($points)
xdut [join $ports] @CELL@
cload out 0 $load
.control
tran 0.05p 400p 0 0.05p
meas tran delay trig v(in) val=0.35 rise=1 targ v(out) val=0.35 rise=1
meas tran slew trig v(out) val=0.07 rise=1 targ v(out) val=0.63 rise=1
echo \"\$&delay \$&slew\" > charging.txt
quit
.endc
.end
"]
    return [dict create name charging-$cell-tt text $text outputs {charging.txt 1}]
}

test twostage-4.1 {BUFx8 stage by stage on a charging input meets its netlist within 5% or 2 ps} -body {
    puts "twostage.test: fitting BUFx8_ASAP7_75t_SL at tt and driving it with a charging input"
    lipole::flow::drivers BUFx8_ASAP7_75t_SL tt
    set model [lipole::driver::load [lipole::driver::path tt BUFx8_ASAP7_75t_SL fit]]
    set header [lipole::liberty::header BUFx8_ASAP7_75t_SL tt]
    set state [lipole::dcalcflow::arc_state tt BUFx8_ASAP7_75t_SL $model A->Y $header]
    set context [lipole::libflow::context tt [dict create A->Y $state] [dict get $header thresholds]]
    set pairs [charging_pairs]
    set point [lipole::dcalc::drive $context A->Y rise [list wave $pairs] {5.76e-15 0.0 0.0}]
    set topology [lipole::kit::prepare BUFx8_ASAP7_75t_SL]
    set entry [lindex [lipole::run::batch [list [charging_deck $topology $pairs 5.76e-15]] [dict get $target runs]] 0]
    lassign [lindex [lipole::run::read_table [file join $entry charging.txt]] 0] delay slew
    puts "twostage.test: delay [format %.2f [dict get $point delay]] ps against [format %.2f [expr {$delay * 1e12}]] ps,\
        slew [format %.2f [dict get $point slew]] ps against [format %.2f [expr {$slew * 1e12}]] ps"
    list [expr {[lipole::dcalc::share [dict get $point delay] [expr {$delay * 1e12}]] <= 1.0}] \
        [expr {[lipole::dcalc::share [dict get $point slew] [expr {$slew * 1e12}]] <= 1.0}]
} -result {1 1}

helpers::finish
