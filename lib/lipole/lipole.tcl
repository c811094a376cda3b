# lipole package

namespace eval lipole {
    variable version 0.1
    variable libdir [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $libdir]]

    # cells of the main job
    variable cells {INVx1_ASAP7_75t_R NAND2x2_ASAP7_75t_L AOI22x1_ASAP7_75t_SL XOR2xp5_ASAP7_75t_R
        FAx1_ASAP7_75t_L BUFx8_ASAP7_75t_SL}

    # corners: models, nominal supply, temperature and the sweep families
    variable corners {
        tt {models 7nm_TT.pm supply 0.70 temp 25
            fit {0.45 0.70} validation {0.50 0.55 0.60 0.65 0.75 0.80}
            near {0.35 0.40}}
        ss {models 7nm_SS.pm supply 0.63 temp 100
            fit {0.38 0.63} validation {0.43 0.48 0.53 0.58 0.68 0.73}
            near {0.28 0.33}}
        ff {models 7nm_FF.pm supply 0.77 temp 0
            fit {0.52 0.77} validation {0.57 0.62 0.67 0.72 0.82 0.87}
            near {0.42 0.47}}
    }

    # threshold family: start, step, and the level below which the drain is
    # held at the lower fit supply; output sweep points of the other families
    variable threshold_start 0.05
    variable threshold_step 0.01
    variable threshold_hold 0.15
    variable sweep_points 101

    # gate family step, and the slowest edge of the kit's delay template
    # (10-90% slew into the lightest load) that sets the stage-current target
    variable gate_step 0.05
    variable start_slew 320e-12
    variable start_load 0.72e-15
    variable slew_shares {0.1 0.9}
}

proc lipole::corner {name {key {}}} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner '$name' (known: [join [dict keys $corners] {, }])"
    }
    set corner [dict get $corners $name]
    if {$key eq {}} { return $corner }
    return [dict get $corner $key]
}

proc lipole::corner_names {} {
    variable corners
    return [dict keys $corners]
}

proc lipole::build_dir {args} {
    variable root
    if {[info exists ::env(LIPOLE_BUILD)] && $::env(LIPOLE_BUILD) ne {}} {
        set base [file normalize $::env(LIPOLE_BUILD)]
    } else {
        set base [file join $root build]
    }
    return [file join $base {*}$args]
}

proc lipole::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
        error "PDK_ROOT is not set; it must name the folder that holds the asap7 kit"
    }
    return [file normalize $::env(PDK_ROOT)]
}

proc lipole::read_file {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc lipole::write_file {path text} {
    file mkdir [file dirname $path]
    set temporary $path.[pid].tmp
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

proc lipole::fmt {value {digits 6}} {
    return [format %.${digits}g $value]
}

foreach lipole_part {kit deck run jobs logic model stack fit proof flow report histogram bench nets pins reduce kitlib netflow timing electrical liberty libflow cascade reference dcalc coupled dcalcflow tables} {
    source [file join $lipole::libdir $lipole_part.tcl]
}
unset lipole_part
package provide lipole $lipole::version
