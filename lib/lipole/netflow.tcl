# Nets stage: trees, SPEF, reduction and OpenSTA

namespace eval lipole::netflow {
    variable calculator dmp_ceff_elmore
    variable slew 20
}

proc lipole::netflow::descriptions {{folder {}}} {
    if {$folder eq {}} { set folder [file join $lipole::root tests cases nets] }
    set paths [lsort [glob -nocomplain -directory $folder *.tcl]]
    if {![llength $paths]} { error "no net descriptions in $folder" }
    return $paths
}

# Side inputs that let each pin's first arc through: cell → pin → vector of
# the other inputs, from the cell's logic at the corner.
proc lipole::netflow::sides {cells corner} {
    set target [lipole::deck::kit_target $corner]
    set result {}
    foreach cell $cells {
        set topology [lipole::kit::prepare $cell]
        set truth [lipole::logic::truth $target $topology]
        foreach arc [lipole::logic::arcs $topology $truth] {
            set pin [dict get $arc pin]
            if {[dict exists $result $cell $pin]} continue
            dict set result $cell $pin [dict remove [dict get $arc pulldown] $pin]
        }
    }
    return $result
}

# Every net at a corner: its tree written as SPEF and Verilog and read back,
# its moments, pi model and Elmore delays, and OpenSTA's reading of it.
proc lipole::netflow::run {corner paths} {
    set layers [lipole::nets::layer_rc]
    set descriptions {}
    set cells {}
    foreach path $paths {
        set description [lipole::nets::read_net $path]
        dict set descriptions [file rootname [file tail $path]] $description
        lappend cells [dict get $description driver cell]
        dict for {point receiver} [dict get $description receivers] { lappend cells [dict get $receiver cell] }
    }
    set cells [lsort -unique $cells]
    set pins [lipole::pins::capacitances $cells $corner]
    set sides [sides $cells $corner]
    set libraries [lipole::kitlib::trimmed $cells $corner]

    # build, write and read back every net
    set results {}
    set commands {}
    dict for {name description} $descriptions {
        set network [lipole::nets::tree $description $layers]
        set spef [lipole::build_dir spef $corner $name.spef]
        set verilog [lipole::build_dir spef $corner $name.v]
        lipole::nets::write_spef $network $spef
        lipole::nets::write_verilog $network $verilog $sides
        set back [lipole::nets::read_spef $spef]

        # reduce what was read back
        set pin_caps {}
        dict for {instance receiver} [dict get $back receivers] {
            set cap [dict get $pins [dict get $receiver cell] [dict get $receiver pin]]
            dict set pin_caps $instance [expr {0.5 * ([dict get $cap rise] + [dict get $cap fall])}]
        }
        set moments [lipole::reduce::moments $back $pin_caps]
        set elmore [lipole::reduce::elmore $back $pin_caps]
        dict set results $name [dict create description $description spef $spef verilog $verilog \
            receivers [dict get $back receivers] \
            totals [lipole::reduce::totals $back] pin_caps $pin_caps moments $moments \
            pi [lipole::reduce::pi $moments] elmore $elmore]

        # read it in OpenSTA
        set sinks [lmap {instance receiver} [dict get $back receivers] {
            string cat $instance / [dict get $receiver pin]
        }]
        set log [lipole::build_dir spef $corner $name.sta.log]
        file delete $log
        dict set results $name sta_log $log
        lappend commands [sta_command $libraries $verilog $spef $name $sinks $log]
    }
    lipole::run::commands $commands

    # read OpenSTA's logs
    dict for {name result} $results {
        dict set results $name sta [read_log [dict get $result sta_log]]
    }
    return $results
}

# One OpenSTA run of sta/read_net.tcl, its output kept in a log.
proc lipole::netflow::sta_command {libraries verilog spef name sinks log} {
    variable calculator
    variable slew
    set script [file join $lipole::root sta read_net.tcl]
    return [list env LIPOLE_LIBERTY=[join $libraries] LIPOLE_VERILOG=$verilog LIPOLE_SPEF=$spef \
        LIPOLE_TOP=$name LIPOLE_NET=$name LIPOLE_SINKS=[join $sinks] LIPOLE_CALCULATOR=$calculator \
        LIPOLE_SLEW=$slew sh -c "sta -no_init -exit [list $script] > [list $log] 2>&1"]
}

# Warnings, errors and the wire delay to every sink from an OpenSTA log: the
# sink's increment on the worst path through it, in ps.
proc lipole::netflow::read_log {path} {
    set text [lipole::read_file $path]
    set problems {}
    set wires {}
    set sink {}
    set done 0
    foreach line [split $text \n] {
        if {[regexp {^(Warning|Error)} $line]} { lappend problems [string trim $line] }
        if {[regexp {^lipole-sink (\S+)} $line -> sink]} continue
        if {[regexp {^lipole-done} $line]} { set done 1 }
        if {$sink ne {} && ![dict exists $wires $sink]
                && [regexp {^\s*(-?[0-9.]+)\s+(-?[0-9.]+)\s+[v^]\s+(\S+)\s} $line -> increment time pin]
                && $pin eq $sink} {
            dict set wires $sink $increment
        }
    }
    if {!$done} { lappend problems "OpenSTA stopped before the end of sta/read_net.tcl; log $path" }
    return [dict create problems $problems wires $wires]
}

# Run the nets at every corner and keep each corner's results.
proc lipole::netflow::nets {corners} {
    set paths [descriptions]
    foreach corner $corners {
        set start [clock milliseconds]
        set results [run $corner $paths]
        set problems 0
        dict for {name result} $results {
            foreach problem [dict get $result sta problems] {
                puts stderr "lipole: $name at $corner: $problem"
                incr problems
            }
        }
        lipole::write_file [results_path $corner] \
            "# Generated by lipole nets (lib/lipole/netflow.tcl): nets at $corner\n$results\n"
        lipole::flow::log "[dict size $results] nets at $corner in [lipole::flow::seconds $start] s,\
            $problems OpenSTA warnings or errors"
    }
}

proc lipole::netflow::results_path {corner} {
    return [lipole::build_dir nets $corner.tcl]
}

proc lipole::netflow::results {corner} {
    set lines {}
    foreach line [split [lipole::read_file [results_path $corner]] \n] {
        if {[string index $line 0] ne "#"} { lappend lines $line }
    }
    return [join $lines \n]
}
