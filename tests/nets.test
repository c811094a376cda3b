# Nets tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require lipole
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
helpers::isolate nets

set nets_folder [file join $helpers::cases nets]
set bad_folder [file join $helpers::cases nets_bad]
set platform [lipole::nets::default_rc_file]
set sides {
    NAND2x2_ASAP7_75t_L {A 1 B 1}
    AOI22x1_ASAP7_75t_SL {A1 1 A2 1 B1 0 B2 0}
    XOR2xp5_ASAP7_75t_R {A 0 B 0}
}

set work [makeDirectory nets-work]

proc case {name} {
    return [file join $helpers::cases $name]
}

# Sum the wire resistance and capacitance of a tree
proc totals {network} {
    set resistance 0.0
    foreach resistor [dict get $network resistors] {
        set resistance [expr {$resistance + [lindex $resistor 2]}]
    }
    set capacitance 0.0
    foreach value [dict values [dict get $network caps]] {
        set capacitance [expr {$capacitance + $value}]
    }
    return [list $resistance $capacitance]
}

# List the receivers whose pins the resistors reach from the driver pin
proc reached {network} {
    set links {}
    foreach resistor [dict get $network resistors] {
        lassign $resistor first second
        dict lappend links $first $second
        dict lappend links $second $first
    }
    set seen [dict create [dict get $network driver node] 1]
    set queue [list [dict get $network driver node]]
    while {[llength $queue]} {
        set queue [lassign $queue node]
        if {![dict exists $links $node]} continue
        foreach next [dict get $links $node] {
            if {[dict exists $seen $next]} continue
            dict set seen $next 1
            lappend queue $next
        }
    }
    return [lmap {instance entry} [dict get $network receivers] {
        expr {[dict exists $seen [dict get $entry node]] ? $instance : [continue]}
    }]
}

# Layer RC

puts "nets.test: reading the layer RC of $platform"

# Write a copy of the platform file with one line changed, in the scratch
# folder, because no copy of a platform file is kept in the project.
proc platform_copy {name pattern replacement} {
    global platform
    set text [lipole::read_file $platform]
    if {![regsub -line $pattern $text $replacement changed]} {
        error "the platform file has no line that matches $pattern"
    }
    return [makeFile $changed $name]
}

# Find the number of the first line of a file that holds a text
proc line_of {path text} {
    set number 0
    foreach line [split [lipole::read_file $path] \n] {
        incr number
        if {[string first $text $line] >= 0} { return $number }
    }
    error "$path has no line holding $text"
}

set changed [platform_copy setrc_changed.tcl {^(set_layer_rc -layer M3 -resistance )3.63251E-02} {\14.00000E-02}]
set garbled [platform_copy setrc_garbled.tcl {^(set_layer_rc -layer M4 -resistance 2.03083E-02 -capacitance) 1.89434E-01} {\1}]
set negative [platform_copy setrc_negative.tcl {^(set_layer_rc -layer M5 .* -capacitance )1.71593E-01} {\1-1.71593E-01}]
set zero_via [platform_copy setrc_zero_via.tcl {^(set_layer_rc -via V3 -resistance )1.72E-02} {\10}]

test nets-1.1 {the platform file gives seven metals and eight vias} -body {
    set table [lipole::nets::layer_rc]
    list [dict keys [dict get $table layers]] [dict keys [dict get $table vias]]
} -result {{M1 M2 M3 M4 M5 M6 M7} {V1 V2 V3 V4 V5 V6 V7 V8}}

test nets-1.2 {a changed value is read from a copy of the platform file} -body {
    list [lipole::nets::layer $changed M3] [lipole::nets::layer $changed M2]
} -result {{resistance 4.00000E-02 capacitance 1.53955E-01} {resistance 4.62311E-02 capacitance 1.84542E-01}}

test nets-1.3 {a garbled line names the file and the line} -body {
    lipole::nets::layer_rc $garbled
} -returnCodes error -result "$garbled line [line_of $garbled {-layer M4}]: cannot read 'set_layer_rc -layer M4\
    -resistance 2.03083E-02 -capacitance' (expected -layer Mn -resistance R -capacitance C or -via Vn -resistance R)"

test nets-1.4 {a negative capacitance fails} -body {
    lipole::nets::layer_rc $negative
} -returnCodes error -result "$negative line [line_of $negative {-layer M5}]: the capacitance of M5 must be positive,\
    not -1.71593E-01"

test nets-1.5 {a zero via resistance fails} -body {
    lipole::nets::layer_rc $zero_via
} -returnCodes error -result "$zero_via line [line_of $zero_via {-via V3}]: the resistance of V3 must be positive, not 0"

test nets-1.6 {M1 is refused with the reason} -body {
    lipole::nets::layer $platform M1
} -returnCodes error -result "layer M1: $platform gives it a placeholder capacitance of 1e-10 fF/um,\
    so no wire is built on M1"

test nets-1.7 {a layer that the file lacks names the file} -body {
    lipole::nets::layer [case setrc_round.tcl] M4
} -returnCodes error -result "layer M4: [case setrc_round.tcl] has no set_layer_rc -layer M4 line"

test nets-1.8 {a missing file is named} -body {
    lipole::nets::layer_rc [case setrc_absent.tcl]
} -returnCodes error -result "layer RC file [case setrc_absent.tcl] is missing"

test nets-1.9 {vias climb from V1 and step down in reverse} -body {
    set table [lipole::nets::layer_rc]
    list [lipole::nets::via_stack $table 1 5] [lipole::nets::via_stack $table 6 4]
} -result {{1.72E-02 1.72E-02 1.72E-02 1.18E-02} {1.18E-02 1.18E-02}}

# Two-segment tree

# setrc_round.tcl gives M2 0.05 kohm/um and 0.2 fF/um, M3 0.04 kohm/um and
# 0.15 fF/um, V1 0.02 kohm and V2 0.03 kohm.
#   drv:Y  V1  2.5 um of M2 in 3 pieces  V2  1.5 um of M3 in 2 pieces  V2  V1  r1:B
#   nodes: the two pins, 1 (M2 at the driver), 3 along M2, 1 (M3 at the bend),
#     2 along M3, 1 (M2 at the far point) = 10; resistors 9
#   R = 0.02 + 2.5 * 0.05 + 0.03 + 1.5 * 0.04 + 0.03 + 0.02 = 0.285 kohm
#   C = 2.5 * 0.2 + 1.5 * 0.15 = 0.725 fF
#   the M3 node at the bend holds half of a 0.75 um piece, 0.05625 fF
set two_segments [makeFile {# Two segments that climb from M2 to M3
topology line
driver {cell INVx1_ASAP7_75t_R pin Y}
segments {
    {from driver to bend layer M2 length 2.5}
    {from bend to far layer M3 length 1.5}
}
receivers {
    far {cell NAND2x2_ASAP7_75t_L pin B}
}
} two_segments.tcl]

test nets-2.1 {the two-segment tree has the hand count of nodes and resistors} -body {
    set network [lipole::nets::tree [lipole::nets::read_net $two_segments] [case setrc_round.tcl]]
    list [dict size [dict get $network caps]] [llength [dict get $network resistors]]
} -result {10 9}

test nets-2.2 {the two-segment tree has the hand totals within 0.1%} -body {
    lassign [totals $network] resistance capacitance
    list [expr {[helpers::relative $resistance 0.285] < 1e-3}] [expr {[helpers::relative $capacitance 0.725] < 1e-3}]
} -result {1 1}

test nets-2.3 {the M3 node at the bend holds half of a piece} -body {
    expr {[helpers::relative [dict get $network caps two_segments:5] 0.05625] < 1e-3}
} -result 1

test nets-2.4 {pins and internal nodes carry SPEF names} -body {
    list [dict get $network driver] [dict get $network receivers] \
        [lsearch -all -inline -not -regexp [dict keys [dict get $network caps]] {^[A-Za-z_][A-Za-z0-9_]*:[A-Za-z0-9]+$}]
} -result {{instance drv cell INVx1_ASAP7_75t_R pin Y node drv:Y}\
    {r1 {cell NAND2x2_ASAP7_75t_L pin B node r1:B point far}} {}}

test nets-2.5 {a wire on a layer that setRC.tcl lacks names the file} -body {
    lipole::nets::tree [lipole::nets::read_net [file join $nets_folder invx1_m3_100.tcl]] \
        [dict create source round layers {M2 {resistance 0.05 capacitance 0.2}} vias {V1 0.02}]
} -returnCodes error -result {layer M3: round has no set_layer_rc -layer M3 line}

# Net descriptions

test nets-3.1 {a receiver without its pin is named} -body {
    lipole::nets::read_net [file join $bad_folder fanout4_missing_pin.tcl]
} -returnCodes error -result "[file join $bad_folder fanout4_missing_pin.tcl]: the receiver at point s3 gives no pin"

test nets-3.2 {a point with two parents fails} -body {
    lipole::nets::read_net [file join $bad_folder two_parents.tcl]
} -returnCodes error -result "[file join $bad_folder two_parents.tcl]: point far has two parents (split and driver)"

test nets-3.3 {a loop away from the driver is not reached} -body {
    lipole::nets::read_net [file join $bad_folder detached_loop.tcl]
} -returnCodes error -result "[file join $bad_folder detached_loop.tcl]: segment ring_a -> ring_b\
    is not reached from the driver"

test nets-3.4 {a receiver off the segments fails} -body {
    lipole::nets::read_net [file join $bad_folder receiver_off_tree.tcl]
} -returnCodes error -result "[file join $bad_folder receiver_off_tree.tcl]: the receiver at point beyond\
    sits where no segment reaches"

test nets-3.5 {a full adder is refused as a driver} -body {
    lipole::nets::read_net [file join $bad_folder full_adder.tcl]
} -returnCodes error -result "[file join $bad_folder full_adder.tcl]: the driver: FAx1_ASAP7_75t_L is not one\
    of the net cells (INVx1_ASAP7_75t_R, NAND2x2_ASAP7_75t_L, AOI22x1_ASAP7_75t_SL, XOR2xp5_ASAP7_75t_R,\
    BUFx8_ASAP7_75t_SL)"

test nets-3.6 {a segment on M1 is refused} -body {
    lipole::nets::tree [lipole::nets::read_net [file join $bad_folder m1_line.tcl]] $platform
} -returnCodes error -result "layer M1: $platform gives it a placeholder capacitance of 1e-10 fF/um,\
    so no wire is built on M1"

# SPEF

puts "nets.test: writing and reading back the SPEF of bufx8_m2_150 and bufx8_spread4_m4m3"

foreach {index name} {1 bufx8_m2_150 2 bufx8_spread4_m4m3} {
    test nets-4.$index "the SPEF of $name reads back as the same tree" -body {
        set network [lipole::nets::tree [lipole::nets::read_net [file join $nets_folder $name.tcl]] $platform]
        set first [file join $work $name.spef]
        set second [file join $work $name.again.spef]
        lipole::nets::write_spef $network $first
        set back [lipole::nets::read_spef $first]
        lipole::nets::write_spef $back $second
        list [expr {$back eq $network}] [expr {[lipole::read_file $first] eq [lipole::read_file $second]}]
    } -result {1 1}
}

test nets-4.3 {the SPEF opens with the lipole header} -body {
    lrange [split [lipole::read_file [file join $work bufx8_m2_150.spef]] \n] 0 13
} -result {{*SPEF "IEEE 1481-1998"} {*DESIGN "bufx8_m2_150"} {*DATE ""} {*VENDOR "lipole"}\
    {*PROGRAM "lipole"} {*VERSION "0.1"} {*DESIGN_FLOW "NETLIST_TYPE_VERILOG"} {*DIVIDER /}\
    {*DELIMITER :} {*BUS_DELIMITER [ ]} {*T_UNIT 1 PS} {*C_UNIT 1 FF} {*R_UNIT 1 KOHM} {*L_UNIT 1 UH}}

# 150 um of M2 at 0.184542 fF/um is 27.6813 fF
test nets-4.4 {the net and its connections are written against the name map} -body {
    set lines [split [lipole::read_file [file join $work bufx8_m2_150.spef]] \n]
    list [lsearch -inline $lines {\*D_NET *}] [lsearch -all -inline $lines {\*I *}]
} -result {{*D_NET *1 27.6813} {{*I *2:Y O *D BUFx8_ASAP7_75t_SL} {*I *3:A I *D INVx1_ASAP7_75t_R // point far}}}

set garbled {
    spef_missing_end.spef {line 55: the file ends without *END}
    spef_unconnected_node.spef {line 58: the resistor between *1:20 and *1:21 is not connected to the tree\
        of the driver pin drv:Y}
    spef_unconnected_pin.spef {line 28: r2:A is not connected to the tree of the driver pin drv:Y}
    spef_bad_number.spef {line 33: '0.1845x42' is not a number}
    spef_unknown_node.spef {line 49: *1:16 (invx1_m2_10:16) is not a known node (neither a *CONN pin\
        nor a *CAP node)}
    spef_unknown_section.spef {line 57: unknown section *INDUC}
}

# git ignores *.spef, so a case file left out of a commit must show here
test nets-4.5 {every garbled SPEF case is present} -body {
    lmap name [dict keys $garbled] { expr {[file readable [case $name]] ? [continue] : $name} }
} -result {}

set index 5
dict for {name message} $garbled {
    test nets-4.[incr index] "$name fails naming the file and the line" -body {
        lipole::nets::read_spef [case $name]
    } -returnCodes error -result "[case $name] $message"
}

# Verilog

test nets-5.1 {the Verilog ties every side input} -body {
    set network [lipole::nets::tree [lipole::nets::read_net [file join $nets_folder aoi22_fanout4_m3.tcl]] $platform]
    set path [file join $work aoi22_fanout4_m3.v]
    lipole::nets::write_verilog $network $path $sides
    lrange [split [lipole::read_file $path] \n] 1 end
} -result {{module aoi22_fanout4_m3 (in, r1_Y, r2_Y, r3_Y, r4_Y);} {  input in;} {  output r1_Y;}\
    {  output r2_Y;} {  output r3_Y;} {  output r4_Y;} {  wire aoi22_fanout4_m3;} {}\
    {  AOI22x1_ASAP7_75t_SL drv (.A1(in), .A2(1'b1), .B1(1'b0), .B2(1'b0), .Y(aoi22_fanout4_m3));}\
    {  INVx1_ASAP7_75t_R r1 (.A(aoi22_fanout4_m3), .Y(r1_Y));}\
    {  NAND2x2_ASAP7_75t_L r2 (.A(1'b1), .B(aoi22_fanout4_m3), .Y(r2_Y));}\
    {  XOR2xp5_ASAP7_75t_R r3 (.A(aoi22_fanout4_m3), .B(1'b0), .Y(r3_Y));}\
    {  AOI22x1_ASAP7_75t_SL r4 (.A1(1'b1), .A2(aoi22_fanout4_m3), .B1(1'b0), .B2(1'b0), .Y(r4_Y));}\
    endmodule {}}

# The same levels given for each arc pin write the same text
test nets-5.2 {side levels given for each pin write the same Verilog} -body {
    set by_pin {
        NAND2x2_ASAP7_75t_L {A {B 1} B {A 1}}
        AOI22x1_ASAP7_75t_SL {A1 {A2 1 B1 0 B2 0} A2 {A1 1 B1 0 B2 0}}
        XOR2xp5_ASAP7_75t_R {A {B 0} B {A 0}}
        INVx1_ASAP7_75t_R {A {}}
    }
    set again [file join $work aoi22_fanout4_m3.pins.v]
    lipole::nets::write_verilog $network $again $by_pin
    expr {[lipole::read_file $again] eq [lipole::read_file $path]}
} -result 1

test nets-5.3 {a side input without a level fails} -body {
    lipole::nets::write_verilog $network [file join $work none.v] {}
} -returnCodes error -result {sides gives no level 0 or 1 for input A2 of AOI22x1_ASAP7_75t_SL}

# Every net of the sample

set paths [lsort [glob -directory $nets_folder *.tcl]]
puts "nets.test: reading, building and writing [llength $paths] nets of tests/cases/nets"

test nets-6.1 {the sample holds at least 24 nets, each with a title line} -body {
    set untitled [lmap path $paths {
        expr {[string match "# ?*" [lindex [split [lipole::read_file $path] \n] 0]] ? [continue] : [file tail $path]}
    }]
    list [expr {[llength $paths] >= 24}] $untitled
} -result {1 {}}

test nets-6.2 {bufx8_m2_150 and invx1_m2_10 are the nets the faults and probes name} -body {
    lmap name {bufx8_m2_150 invx1_m2_10} {
        set description [lipole::nets::read_net [file join $nets_folder $name.tcl]]
        list [dict get $description driver cell] [dict get $description segments] \
            [dict values [dict get $description receivers]]
    }
} -result {{BUFx8_ASAP7_75t_SL {{from driver to far layer M2 length 150}} {{cell INVx1_ASAP7_75t_R pin A}}}\
    {INVx1_ASAP7_75t_R {{from driver to far layer M2 length 10}} {{cell INVx1_ASAP7_75t_R pin A}}}}

test nets-6.3 {every net builds a tree that reaches every receiver} -body {
    set table [lipole::nets::layer_rc]
    set problems {}
    foreach path $paths {
        set network [lipole::nets::tree [lipole::nets::read_net $path] $table]
        set lost [lmap instance [dict keys [dict get $network receivers]] {
            expr {$instance in [reached $network] ? [continue] : $instance}
        }]
        if {[llength $lost]} { lappend problems [dict get $network name] $lost }
        if {[llength [dict get $network resistors]] != [dict size [dict get $network caps]] - 1} {
            lappend problems [dict get $network name] "not a tree"
        }
    }
    set problems
} -result {}

test nets-6.4 {every net writes SPEF and Verilog, and its SPEF reads back the same} -body {
    set problems {}
    foreach path $paths {
        set network [lipole::nets::tree [lipole::nets::read_net $path] $table]
        set name [dict get $network name]
        set spef [lipole::build_dir spef tt $name.spef]
        set verilog [lipole::build_dir spef tt $name.v]
        lipole::nets::write_spef $network $spef
        lipole::nets::write_verilog $network $verilog $sides
        if {[lipole::nets::read_spef $spef] ne $network} {
            lappend problems "$name: SPEF"
        }
        if {![string match "*module $name (in,*" [lipole::read_file $verilog]]} {
            lappend problems "$name: Verilog"
        }
    }
    set problems
} -result {}

helpers::finish
