# Delay stage, command line and bench tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require lipole
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
helpers::isolate dcalcflow

set work [makeDirectory dcalcflow-work]
set root [file dirname [file dirname [file normalize [info script]]]]

# Fit the inverter and measure its receiver pin
puts "dcalcflow.test: fitting INVx1_ASAP7_75t_R at tt"
lipole::flow::drivers INVx1_ASAP7_75t_R tt
set model [lipole::driver::path tt INVx1_ASAP7_75t_R models]
set sides {INVx1_ASAP7_75t_R {A {}}}
set slews [lmap value {5 10 20 40 80 160 320} {expr {$value * 1e-12}}]
puts "dcalcflow.test: measuring the receiver capacitance of INVx1_ASAP7_75t_R A at tt"
set thresholds [dict get [lipole::liberty::header INVx1_ASAP7_75t_R tt] thresholds]
set receivers [lipole::reference::receivers [lipole::deck::kit_target tt] INVx1_ASAP7_75t_R $sides $slews \
    [dict create INVx1_ASAP7_75t_R $thresholds]]
set receivers_file [file join $work receivers.tcl]
lipole::write_file $receivers_file "# receiver capacitances of the test\n[list sides $sides receivers $receivers]\n"

# Write the SPEF of invx1_m2_10
set spef [file join $work invx1_m2_10.spef]
lipole::nets::write_spef [lipole::nets::tree [lipole::nets::read_net [file join $helpers::cases nets invx1_m2_10.tcl]] \
    [lipole::nets::layer_rc]] $spef
set spef_text [lipole::read_file $spef]

# Command errors
test dcalcflow-1.1 {a net that the SPEF does not hold fails naming the file and the net} -body {
    lipole::dcalc $spef $model -net other -receivers $receivers_file
} -returnCodes error -result "$spef holds no net other (its net is invx1_m2_10)"

test dcalcflow-1.2 {an unknown driver cell fails naming the file and the net} -body {
    set path [file join $work nokit_driver.spef]
    lipole::write_file $path [string map {"O *D INVx1_ASAP7_75t_R" "O *D nokit_inverter"} $spef_text]
    lipole::dcalc $path $model -receivers $receivers_file
} -returnCodes error -result "[file join $work nokit_driver.spef] net invx1_m2_10: the driver cell nokit_inverter is not known to lipole"

test dcalcflow-1.3 {a SPEF that does not parse fails naming the file and the net} -body {
    set path [file join $helpers::cases spef_bad_number.spef]
    list [catch {lipole::dcalc $path $model -net invx1_m2_10 -receivers $receivers_file} message] \
        [string match "SPEF $path (net invx1_m2_10) does not parse: $path line *" $message]
} -result {1 1}

test dcalcflow-1.4 {a sink without a receiver capacitance fails naming the file and the net} -body {
    set path [file join $work receivers_nand.tcl]
    lipole::write_file $path [list sides $sides receivers {NAND2x2_ASAP7_75t_L {B {}}}]
    lipole::dcalc $spef $model -receivers $path
} -returnCodes error -result "$spef net invx1_m2_10: sink r1/A (INVx1_ASAP7_75t_R) has no receiver capacitance in [file join $work receivers_nand.tcl]"

test dcalcflow-1.5 {a missing receivers file and a garbled one fail} -body {
    set garbled [file join $work receivers_garbled.tcl]
    lipole::write_file $garbled "sides {} capacitances"
    list [catch {lipole::dcalc $spef $model -receivers [file join $work none.tcl]} one] $one \
        [catch {lipole::dcalc $spef $model -receivers $garbled} two] $two
} -result [list 1 "$spef net invx1_m2_10: no receiver capacitances [file join $work none.tcl]; run lipole delays at tt first" \
    1 "[file join $work receivers_garbled.tcl] is not a file of receiver capacitances (no sides)"]

test dcalcflow-1.6 {a driver cell that is not the model's fails} -body {
    set path [file join $work nand_driver.spef]
    lipole::write_file $path [string map {"O *D INVx1_ASAP7_75t_R" "O *D NAND2x2_ASAP7_75t_L"} $spef_text]
    lipole::dcalc $path $model -receivers $receivers_file
} -returnCodes error -result "[file join $work nand_driver.spef] net invx1_m2_10: the driver cell NAND2x2_ASAP7_75t_L is not the model's cell INVx1_ASAP7_75t_R ($model)"

test dcalcflow-1.8 {a SPEF whose tree leaves a receiver pin unconnected fails naming the file and the pin} -body {
    set path [file join $helpers::cases spef_unconnected_pin.spef]
    if {![file readable $path]} { error "case $path is missing" }
    lipole::dcalc $path $model -receivers $receivers_file
} -returnCodes error -result "SPEF [file join $helpers::cases spef_unconnected_pin.spef] does not parse:\
    [file join $helpers::cases spef_unconnected_pin.spef] line 28: r2:A is not connected to the tree of the driver pin drv:Y"

test dcalcflow-1.7 {an option without a value, an unknown option and a bad slew fail} -body {
    list [catch {lipole::dcalc $spef $model -slew} one] $one \
        [catch {lipole::dcalc $spef $model -load 3} two] $two \
        [catch {lipole::dcalc $spef $model -slew fast} three] $three
} -result {1 {option -slew has no value} 1 {unknown option -load (known: -net, -slew, -edge, -arc, -receivers)} 1 {the input slew must be a positive number of ps, not 'fast'}}

# Command against ngspice
# The far end of invx1_m2_10 at tt, 20 ps, is a second simulation of the
# command's figures, by the ladder deck of the whole net
proc sink_figures {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^(fall|rise): sink r1/A delay ([0-9.]+) ps, slew ([0-9.]+) ps$} $line -> edge delay slew]} {
            dict set result $edge [list $delay $slew]
        }
    }
    return $result
}

puts "dcalcflow.test: lipole dcalc on invx1_m2_10 at tt in tclsh and in sta"
set command_text [exec [info nameofexecutable] [file join $root bin lipole] dcalc $spef $model -slew 20 \
    -receivers $receivers_file 2>@1]
set figures [sink_figures $command_text]

test dcalcflow-2.1 {the command prints the pi model, its driving point, both effective capacitances and the sink on both edges} -body {
    list [regexp -all -line {^(fall|rise): pi C1 } $command_text] \
        [regexp -all -line {^(fall|rise): pi model's driving point delay [0-9.]+ ps, slew [0-9.]+ ps$} $command_text] \
        [regexp -all -line {^(fall|rise): effective capacitance [0-9.]+ fF to the middle threshold, [0-9.]+ fF to the slew's second$} $command_text] \
        [lsort [dict keys $figures]]
} -result {2 2 2 {fall rise}}

test dcalcflow-2.2 {the command's far end of invx1_m2_10 meets the ladder run within 5% or 2 ps} -body {
    set network [lipole::nets::read_spef $spef]
    set loaded [lipole::driver::load $model]
    set arc [lipole::libflow::arc_of [dict get $loaded arcs A->Y] A->Y]
    set target [lipole::deck::kit_target tt]
    set items [lmap edge {fall rise} {
        dict create network $network sides $sides arc $arc edge $edge slew 20e-12 thresholds $thresholds
    }]
    set shares {}
    foreach edge {fall rise} read [lipole::reference::ladders $target $items] {
        set reference [lipole::dcalcflow::reference_of $read]
        foreach value [dict get $figures $edge] expected [dict get $reference sinks r1] {
            lappend shares [expr {[lipole::dcalc::share $value $expected] <= 1.0}]
        }
    }
    set shares
} -result {1 1 1 1}

test dcalcflow-2.3 {OpenSTA's shell gives the command's text} -setup {
    set here [pwd]
    cd [makeDirectory dcalcflow-sta]
} -body {
    set script [file join $helpers::cases sta_dcalc.tcl]
    set output [exec env LIPOLE_SPEF=$spef LIPOLE_MODEL=$model LIPOLE_RECEIVERS=$receivers_file \
        sta -no_init -exit $script 2>@1]
    set opening [string first "net invx1_m2_10 at tt" $output]
    set end [string first "sta_dcalc: done" $output]
    expr {$opening >= 0 && $end > $opening && [string trim [string range $output $opening [expr {$end - 1}]]] eq [string trim $command_text]}
} -cleanup {
    cd $here
} -result 1

# Stage parts
test dcalcflow-3.1 {the arc of a pin is the one whose other inputs match, in either order} -body {
    set model_dict {cell nokit_gate arcs {A->Y/B {pin A pulldown {vector {A 1 B 1}}} A->Y/!B {pin A pulldown {vector {A 1 B 0}}}}}
    set reversed {cell nokit_gate arcs {A->Y/!B {pin A pulldown {vector {A 1 B 0}}} A->Y/B {pin A pulldown {vector {A 1 B 1}}}}}
    list [lipole::dcalcflow::arc_id $model_dict A {B 0}] [lipole::dcalcflow::arc_id $model_dict A {B 1}] \
        [lipole::dcalcflow::arc_id $reversed A {B 0}] [lipole::dcalcflow::arc_id $reversed A {B 1}] \
        [catch {lipole::dcalcflow::arc_id $model_dict B {A 1}} message] $message
} -result {A->Y/!B A->Y/B A->Y/!B A->Y/B 1 {nokit_gate has no arc from B with the other inputs at A 1}}

test dcalcflow-3.2 {the ladder's hint is the largest delay plus slew, given in either order} -body {
    list [lipole::dcalcflow::hint {dp {10.0 5.0} sinks {r1 {20.0 30.0} r2 {25.0 10.0}}}] \
        [lipole::dcalcflow::hint {dp {10.0 5.0} sinks {r2 {25.0 10.0} r1 {20.0 30.0}}}] \
        [lipole::dcalcflow::hint {dp {60.0 5.0} sinks {r1 {20.0 30.0}}}]
} -result {5e-11 5e-11 6.5e-11}

test dcalcflow-3.3 {the sample holds the plan's nets, and no net of a driver that is not delivered} -body {
    set keys [lipole::flow::pending_keys]
    set problems {}
    foreach corner {tt ss ff} {
        lassign [lipole::dcalcflow::plan $corner 0] names slews
        foreach name $names {
            set driver [dict get [lipole::nets::read_net [file join $helpers::cases nets $name.tcl]] driver cell]
            if {$driver ni [lipole::libflow::cells $corner $keys]} { lappend problems "$name at $corner" }
        }
        lappend problems "$corner: [llength $names] nets at $slews"
    }
    set problems
} -result {{tt: 15 nets at 10 80} {ss: 5 nets at 20} {ff: 5 nets at 20}}

test dcalcflow-3.5 {a miss must stand in signoff/pending, and a row must still miss at a corner that ran} -body {
    set found {lipole-dcalc-miss:a_net/tt {{1.2 x}} lipole-dcalc-miss:b_net/ss {{1.01 y}}}
    set keys {lipole-dcalc-miss:b_net/ss lipole-dcalc-miss:c_net/tt lipole-dcalc-miss:d_net/ff lipole-mapping}
    lipole::dcalcflow::miss_problems $found {tt ss} $keys
} -result {{lipole-dcalc-miss:a_net/tt misses (x) and is not in signoff/pending} {lipole-dcalc-miss:c_net/tt stands in signoff/pending but no longer misses}}

test dcalcflow-3.6 {a share just past 1 is a miss and one at 1 is not, and the worst of a net's items is named} -setup {
    set saved [array get ::env LIPOLE_BUILD]
    set ::env(LIPOLE_BUILD) [makeDirectory dcalcflow-misses]
    set item {key {fall 10} dp {10.0 5.0} sinks {r1 {42.0 102.0001} r2 {40.0 10.0}}
        reference {dp {10.0 5.0} sinks {r1 {40.0 97.1429} r2 {38.0 8.0}}}}
    lipole::write_file [lipole::dcalcflow::result_path tt nokit_net] [dict create name nokit_net every 1 items [list $item]]
} -body {
    dict map {key list} [lipole::dcalcflow::misses tt] { lmap pair $list {lindex $pair 1} }
} -cleanup {
    array set ::env $saved
} -result {lipole-dcalc-miss:nokit_net/tt {{far-end slew at r1, fall at 10 ps, 102.00 ps against 97.14 ps (share 1.000)}}}

test dcalcflow-3.7 {a run on a few nets keeps the receivers that the file already holds} -setup {
    set saved [array get ::env LIPOLE_BUILD]
    set ::env(LIPOLE_BUILD) [makeDirectory dcalcflow-receivers]
} -body {
    lipole::dcalcflow::write_receivers tt {INVx1_ASAP7_75t_R {A {}}} {INVx1_ASAP7_75t_R {A {rise {} fall {}}}}
    lipole::dcalcflow::write_receivers tt {NAND2x2_ASAP7_75t_L {B {A 1}}} {NAND2x2_ASAP7_75t_L {B {rise {} fall {}}}}
    set saved_file [lipole::dcalcflow::read_receivers [lipole::dcalcflow::receivers_path tt]]
    list [lsort [dict keys [dict get $saved_file sides]]] [lsort [dict keys [dict get $saved_file receivers]]]
} -cleanup {
    array set ::env $saved
} -result {{INVx1_ASAP7_75t_R NAND2x2_ASAP7_75t_L} {INVx1_ASAP7_75t_R NAND2x2_ASAP7_75t_L}}

test dcalcflow-3.8 {the driver's own errors are lipole's over the kit netlist's, and an item without their runs fails} -body {
    set item {key {fall 10} own {dp {10.2 20.0} lumped_dp {9.0 19.0}}
        own_reference {fixed {dp {10.0 21.0} sinks {}} lumped {dp {9.9 19.0} sinks {}}}}
    list [lmap pair [lipole::dcalcflow::own_errors $item] {lmap value $pair {format %+.3f $value}}] \
        [catch {lipole::dcalcflow::own_errors [dict remove $item own_reference]} message] $message
} -result {{{+2.000 -4.762} {-9.091 +0.000}} 1 {item fall 10 holds no runs of the driver's own error}}

test dcalcflow-3.9 {a fixed-load ladder item takes the pins in F, a lumped one the total on the driver's node} -body {
    set result [dict create network [lipole::nets::read_spef $spef] sides $sides arc {id A->Y pin A} thresholds $thresholds]
    set item {key {rise 20} dp {10.0 5.0} sinks {r1 {20.0 8.0}} own {loads {r1 0.6} lumped_fF 2.5}}
    set fixed [lipole::dcalcflow::ladder_item $result $item fixed]
    set lumped [lipole::dcalcflow::ladder_item $result $item lumped]
    list [dict get $fixed loads] [dict get $fixed slew] [dict get $lumped network caps] [dict get $lumped network receivers] \
        [catch {lipole::dcalcflow::ladder_item $result $item other} message] $message
} -result {{r1 6e-16} 2e-11 {drv:Y 2.5} {} 1 {unknown kind of ladder item 'other'}}

test dcalcflow-3.4 {the nets bench without the delay stage's results fails naming the file} -setup {
    set saved [array get ::env LIPOLE_BUILD]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        set ::env($name) [file join $work $name.spice]
        lipole::write_file $::env($name) "* empty\n"
    }
    set ::env(SIGNOFF_CORNER) tt
    set ::env(SIGNOFF_DIR) [makeDirectory dcalcflow-bench]
    set ::env(LIPOLE_BUILD) [makeDirectory dcalcflow-empty-build]
} -body {
    lipole::bench::nets
} -cleanup {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_DIR LIPOLE_BUILD} { unset -nocomplain ::env($name) }
    array set ::env $saved
} -returnCodes error -result "no delay result [file join [makeDirectory dcalcflow-empty-build] dcalc tt invx1_m2_10.tcl]: run lipole delays at tt first"

helpers::finish
