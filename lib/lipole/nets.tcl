# Nets stage

namespace eval lipole::nets {
    # Wire pieces
    # A length within the slack of a whole number of pieces takes no extra
    # piece, so that 2.0000000001 um from a sum of floats stays two pieces.
    variable piece_um 1.0
    variable piece_slack 1e-9

    # Pins of the cells that drive and receive the nets. A driver switches
    # its first input. FAx1_ASAP7_75t_L is left out because the kit's Liberty
    # of it makes OpenSTA warn (1212), and every net must read without one.
    variable cells {
        INVx1_ASAP7_75t_R {inputs A output Y}
        NAND2x2_ASAP7_75t_L {inputs {A B} output Y}
        AOI22x1_ASAP7_75t_SL {inputs {A1 A2 B1 B2} output Y}
        XOR2xp5_ASAP7_75t_R {inputs {A B} output Y}
        BUFx8_ASAP7_75t_SL {inputs A output Y}
    }

    variable spef_header {
        *SPEF "IEEE 1481-1998"
        *DESIGN "@NAME@"
        *DATE ""
        *VENDOR "lipole"
        *PROGRAM "lipole"
        *VERSION "@VERSION@"
        *DESIGN_FLOW "NETLIST_TYPE_VERILOG"
        *DIVIDER /
        *DELIMITER :
        *BUS_DELIMITER [ ]
        *T_UNIT 1 PS
        *C_UNIT 1 FF
        *R_UNIT 1 KOHM
        *L_UNIT 1 UH
    }
}

# Number format of trees and SPEF
# Twelve digits survive a write and a read unchanged, so a tree read back
# from its SPEF equals the tree that was written.
proc lipole::nets::number {value} {
    return [format %.12g $value]
}

# Layer RC

proc lipole::nets::default_rc_file {} {
    if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq {}} {
        error "FLOW_HOME is not set; it must name the flow folder that holds platforms/asap7/setRC.tcl"
    }
    return [file join [file normalize $::env(FLOW_HOME)] platforms asap7 setRC.tcl]
}

proc lipole::nets::layer_rc {{path {}}} {
    if {$path eq {}} { set path [default_rc_file] }
    if {![file readable $path]} { error "layer RC file $path is missing" }
    set layers {}
    set vias {}
    set number 0
    foreach line [split [lipole::read_file $path] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "set_layer_rc"} continue
        set where "$path line $number"
        set shape "expected -layer Mn -resistance R -capacitance C or -via Vn -resistance R"

        # collect the options
        set options [lrange $words 1 end]
        if {[llength $options] % 2} { error "$where: cannot read '[string trim $line]' ($shape)" }
        set values {}
        foreach {option value} $options {
            if {$option ni {-layer -via -resistance -capacitance} || [dict exists $values $option]} {
                error "$where: cannot read '[string trim $line]' ($shape)"
            }
            dict set values $option $value
        }
        set keys [lsort [dict keys $values]]
        if {$keys eq {-capacitance -layer -resistance} && [regexp {^M[0-9]+$} [dict get $values -layer]]} {
            set kind layer
            set name [dict get $values -layer]
            set quantities {resistance capacitance}
        } elseif {$keys eq {-resistance -via} && [regexp {^V[0-9]+$} [dict get $values -via]]} {
            set kind via
            set name [dict get $values -via]
            set quantities resistance
        } else {
            error "$where: cannot read '[string trim $line]' ($shape)"
        }

        # check the values
        set entry {}
        foreach quantity $quantities {
            set value [dict get $values -$quantity]
            if {![string is double -strict $value]} {
                error "$where: the $quantity of $name, '$value', is not a number"
            }
            if {$value <= 0.0} {
                error "$where: the $quantity of $name must be positive, not $value"
            }
            dict set entry $quantity $value
        }
        if {[dict exists $layers $name] || [dict exists $vias $name]} {
            error "$where: $name is given a second time"
        }
        if {$kind eq "layer"} {
            dict set layers $name $entry
        } else {
            dict set vias $name [dict get $entry resistance]
        }
    }
    if {![dict size $layers]} { error "$path holds no set_layer_rc -layer line" }
    return [dict create source $path layers $layers vias $vias]
}

# Take a table as it is, or read it from a path
proc lipole::nets::rc_table {source} {
    if {[llength $source] > 1 && [llength $source] % 2 == 0 && [dict exists $source layers]} {
        return $source
    }
    return [layer_rc $source]
}

# Name of a table's file for messages
proc lipole::nets::table_file {table} {
    return [expr {[dict exists $table source] ? [dict get $table source] : "the layer table"}]
}

proc lipole::nets::layer {source name} {
    set table [rc_table $source]
    set path [table_file $table]
    if {$name eq "M1"} {
        if {[dict exists $table layers M1]} {
            set capacitance [dict get $table layers M1 capacitance]
            error "layer M1: $path gives it a placeholder capacitance of $capacitance fF/um,\
                so no wire is built on M1"
        }
        error "layer M1: its capacitance in setRC.tcl is a placeholder, so no wire is built on M1"
    }
    if {![dict exists $table layers $name]} {
        error "layer $name: $path has no set_layer_rc -layer $name line"
    }
    return [dict get $table layers $name]
}

# Resistances of the vias between two metal levels
# Via Vn joins Mn and Mn+1, so the stack is listed from the first level on.
proc lipole::nets::via_stack {table from to} {
    set step [expr {$to > $from ? 1 : -1}]
    set stack {}
    for {set level $from} {$level != $to} {incr level $step} {
        set via V[expr {min($level, $level + $step)}]
        if {![dict exists $table vias $via]} {
            error "via $via: [table_file $table] has no set_layer_rc -via $via line"
        }
        lappend stack [dict get $table vias $via]
    }
    return $stack
}

# Net descriptions

proc lipole::nets::cell_pins {cell} {
    variable cells
    if {![dict exists $cells $cell]} { return {} }
    return [dict get $cells $cell]
}

# Check a {cell CELL pin PIN} entry against the cell table
proc lipole::nets::check_pin {path who entry role} {
    variable cells
    if {[llength $entry] % 2} { error "$path: $who is not a dict of cell and pin" }
    foreach key {cell pin} {
        if {![dict exists $entry $key] || [dict get $entry $key] eq {}} {
            error "$path: $who gives no $key"
        }
    }
    set cell [dict get $entry cell]
    set pin [dict get $entry pin]
    set pins [cell_pins $cell]
    if {$pins eq {}} {
        error "$path: $who: $cell is not one of the net cells ([join [dict keys $cells] {, }])"
    }
    if {$role eq "output" && $pin ne [dict get $pins output]} {
        error "$path: $who: $pin is not the output of $cell"
    }
    if {$role eq "input" && $pin ni [dict get $pins inputs]} {
        error "$path: $who: $pin is not an input of $cell"
    }
    return [dict create cell $cell pin $pin]
}

proc lipole::nets::read_net {path} {
    if {![file readable $path]} { error "net description $path is missing" }
    set name [file rootname [file tail $path]]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "$path: the net name '$name' must be a letter followed by letters, digits or underscores"
    }

    # drop comment lines
    set lines {}
    foreach line [split [lipole::read_file $path] \n] {
        if {[string index [string trimleft $line] 0] ne "#"} { lappend lines $line }
    }
    set text [join $lines \n]
    if {[catch {dict size $text}]} { error "$path: the description is not a Tcl dict" }
    foreach key [dict keys $text] {
        if {$key ni {topology driver segments receivers}} { error "$path: unknown key '$key'" }
    }
    foreach key {topology driver segments receivers} {
        if {![dict exists $text $key]} { error "$path: no $key is given" }
    }
    if {[dict get $text topology] ni {line trunk fanout}} {
        error "$path: topology '[dict get $text topology]' is not line, trunk or fanout"
    }
    set driver [check_pin $path "the driver" [dict get $text driver] output]

    # read the segments
    set segments {}
    set children {}
    set parent {}
    foreach segment [dict get $text segments] {
        if {[llength $segment] % 2} { error "$path: segment '$segment' is not a dict" }
        foreach key {from to layer length} {
            if {![dict exists $segment $key]} { error "$path: segment '$segment' gives no $key" }
        }
        set from [dict get $segment from]
        set to [dict get $segment to]
        set layer [dict get $segment layer]
        set length [dict get $segment length]
        foreach point [list $from $to] {
            if {![regexp {^[A-Za-z0-9_]+$} $point]} {
                error "$path: point '$point' must be a word of letters, digits or underscores"
            }
        }
        set label "segment $from -> $to"
        if {![regexp {^M[0-9]+$} $layer]} { error "$path: $label: layer '$layer' is not a metal Mn" }
        if {![string is double -strict $length] || $length <= 0.0} {
            error "$path: $label: the length '$length' is not a positive number of um"
        }
        if {$from eq $to} { error "$path: $label starts and ends at one point" }
        if {$to eq "driver"} { error "$path: $label runs back into the driver and closes a loop" }
        if {[dict exists $parent $to]} {
            error "$path: point $to has two parents ([dict get $parent $to] and $from)"
        }
        dict set parent $to $from
        dict lappend children $from [llength $segments]
        lappend segments [dict create from $from to $to layer $layer length $length]
    }
    if {![llength $segments]} { error "$path: the net has no segments" }

    # walk the tree from the driver
    set reached [list driver]
    for {set index 0} {$index < [llength $reached]} {incr index} {
        set point [lindex $reached $index]
        if {![dict exists $children $point]} continue
        foreach child [dict get $children $point] {
            lappend reached [dict get [lindex $segments $child] to]
        }
    }
    foreach segment $segments {
        if {[dict get $segment from] ni $reached} {
            error "$path: segment [dict get $segment from] -> [dict get $segment to]\
                is not reached from the driver"
        }
    }

    # check the receivers
    set entries [dict get $text receivers]
    if {[llength $entries] % 2} { error "$path: the receivers are not a dict of points" }
    if {[dict size $entries] * 2 != [llength $entries]} {
        error "$path: a point holds two receivers"
    }
    if {![dict size $entries]} { error "$path: the net has no receivers" }
    set receivers {}
    dict for {point entry} $entries {
        set who "the receiver at point $point"
        dict set receivers $point [check_pin $path $who $entry input]
        if {$point eq "driver" || $point ni $reached} {
            error "$path: $who sits where no segment reaches"
        }
    }
    foreach point $reached {
        if {$point ne "driver" && ![dict exists $children $point] && ![dict exists $receivers $point]} {
            error "$path: point $point ends a branch with no receiver"
        }
    }

    return [dict create name $name source $path topology [dict get $text topology] \
        driver $driver segments $segments receivers $receivers]
}

# RC tree

# Node of a point at a metal level, vias added as needed
# The stack starts from the reached level nearest the one asked for. A stack
# that ends on a receiver pin takes the pin's node as its last node.
proc lipole::nets::node_at {stateName point level {last {}}} {
    upvar 1 $stateName state
    if {[dict exists $state levels $point $level]} { return [dict get $state levels $point $level] }
    set known [lsort -integer [dict keys [dict get $state levels $point]]]
    set start [expr {$level > [lindex $known end] ? [lindex $known end] : [lindex $known 0]}]
    set step [expr {$level > $start ? 1 : -1}]
    set node [dict get $state levels $point $start]
    set stack [via_stack [dict get $state table] $start $level]
    set index 0
    foreach resistance $stack {
        incr index
        if {$index == [llength $stack] && $last ne {}} {
            set next $last
            dict set state caps $next 0.0
        } else {
            set next [new_node state]
        }
        dict lappend state resistors [list $node $next $resistance]
        dict set state levels $point [expr {$start + $index * $step}] $next
        set node $next
    }
    return $node
}

proc lipole::nets::new_node {stateName} {
    upvar 1 $stateName state
    dict incr state count
    set node [dict get $state name]:[dict get $state count]
    dict set state caps $node 0.0
    return $node
}

# Pi sections of one segment, at most one piece_um each
proc lipole::nets::add_segment {stateName segment} {
    upvar 1 $stateName state
    variable piece_um
    variable piece_slack
    set level [string range [dict get $segment layer] 1 end]
    set values [layer [dict get $state table] [dict get $segment layer]]
    set length [dict get $segment length]
    set count [expr {max(1, int(ceil($length / $piece_um - $piece_slack)))}]
    set piece [expr {double($length) / $count}]
    set resistance [expr {[dict get $values resistance] * $piece}]
    set half [expr {[dict get $values capacitance] * $piece / 2.0}]

    set node [node_at state [dict get $segment from] $level]
    for {set index 0} {$index < $count} {incr index} {
        set next [new_node state]
        dict lappend state resistors [list $node $next $resistance]
        dict set state caps $node [expr {[dict get $state caps $node] + $half}]
        dict set state caps $next [expr {[dict get $state caps $next] + $half}]
        set node $next
    }
    dict set state levels [dict get $segment to] [dict create $level $node]
}

proc lipole::nets::tree {description table} {
    set table [rc_table $table]
    set name [dict get $description name]
    set driver [dict get $description driver]
    set segments [dict get $description segments]
    set points [dict get $description receivers]
    set driver_node drv:[dict get $driver pin]
    set state [dict create name $name table $table count 0 caps [dict create $driver_node 0.0] \
        resistors {} levels [dict create driver [dict create 1 $driver_node]]]

    # order the children of every point as the file lists them
    set children {}
    foreach segment $segments { dict lappend children [dict get $segment from] $segment }

    # walk depth first, a point's receiver ahead of its segments
    set receivers {}
    set pending [list [list point driver]]
    while {[llength $pending]} {
        lassign [lindex $pending end] kind item
        set pending [lrange $pending 0 end-1]
        if {$kind eq "segment"} {
            add_segment state $item
            lappend pending [list point [dict get $item to]]
            continue
        }
        if {[dict exists $points $item]} {
            set instance r[expr {[dict size $receivers] + 1}]
            set cell [dict get $points $item cell]
            set pin [dict get $points $item pin]
            node_at state $item 1 $instance:$pin
            dict set receivers $instance [dict create cell $cell pin $pin node $instance:$pin point $item]
        }
        if {[dict exists $children $item]} {
            foreach segment [lreverse [dict get $children $item]] { lappend pending [list segment $segment] }
        }
    }

    # round the values as SPEF prints them
    set caps [dict map {node value} [dict get $state caps] { number $value }]
    set resistors [lmap resistor [dict get $state resistors] {
        lassign $resistor first second value
        list $first $second [number $value]
    }]
    return [dict create name $name \
        driver [dict create instance drv cell [dict get $driver cell] pin [dict get $driver pin] node $driver_node] \
        receivers $receivers caps $caps resistors $resistors]
}

# SPEF

proc lipole::nets::spef_node {name map node} {
    set split [string last : $node]
    set owner [string range $node 0 [expr {$split - 1}]]
    set suffix [string range $node [expr {$split + 1}] end]
    return [dict get $map $owner]:$suffix
}

proc lipole::nets::write_spef {network path} {
    variable spef_header
    set name [dict get $network name]
    set driver [dict get $network driver]
    set receivers [dict get $network receivers]

    # map the net and the instances
    set map [dict create $name *1 [dict get $driver instance] *2]
    dict for {instance entry} $receivers { dict set map $instance *[expr {[dict size $map] + 1}] }

    set lines {}
    foreach line [split [string trim $spef_header] \n] {
        lappend lines [string map [list @NAME@ $name @VERSION@ $lipole::version] [string trim $line]]
    }
    lappend lines {} *NAME_MAP
    dict for {item index} $map { lappend lines "$index $item" }

    # net, connections and grounded capacitances
    set total 0.0
    dict for {node value} [dict get $network caps] { set total [expr {$total + $value}] }
    lappend lines {} "*D_NET *1 [number $total]" {} *CONN
    lappend lines "*I [spef_node $name $map [dict get $driver node]] O *D [dict get $driver cell]"
    dict for {instance entry} $receivers {
        set line "*I [spef_node $name $map [dict get $entry node]] I *D [dict get $entry cell]"
        if {[dict exists $entry point]} { append line " // point [dict get $entry point]" }
        lappend lines $line
    }
    lappend lines {} *CAP
    set index 0
    dict for {node value} [dict get $network caps] {
        lappend lines "[incr index] [spef_node $name $map $node] [number $value]"
    }

    # resistors
    lappend lines {} *RES
    set index 0
    foreach resistor [dict get $network resistors] {
        lassign $resistor first second value
        lappend lines "[incr index] [spef_node $name $map $first] [spef_node $name $map $second] [number $value]"
    }
    lappend lines *END
    lipole::write_file $path [join $lines \n]\n
}

proc lipole::nets::spef_number {where text} {
    if {![string is double -strict $text]} { error "$where: '$text' is not a number" }
    return $text
}

# Node of a SPEF name in lipole's form, the owner looked up in the name map
proc lipole::nets::read_node {where map delimiter token} {
    set split [string last $delimiter $token]
    if {$split < 1 || $split == [string length $token] - 1} {
        error "$where: '$token' is not a node of the form NAME${delimiter}SUFFIX"
    }
    set owner [string range $token 0 [expr {$split - 1}]]
    set suffix [string range $token [expr {$split + 1}] end]
    if {[regexp {^\*[0-9]+$} $owner]} {
        if {![dict exists $map $owner]} { error "$where: $owner is not in the *NAME_MAP" }
        set owner [dict get $map $owner]
    }
    return $owner:$suffix
}

proc lipole::nets::read_spef {path} {
    if {![file readable $path]} { error "SPEF file $path is missing" }
    set header {*SPEF *DESIGN *DATE *VENDOR *PROGRAM *VERSION *DESIGN_FLOW *DIVIDER *DELIMITER
        *BUS_DELIMITER *T_UNIT *C_UNIT *R_UNIT *L_UNIT}
    set units {*C_UNIT {FF 1.0 PF 1000.0} *R_UNIT {OHM 0.001 KOHM 1.0}}
    set sections {*NAME_MAP {name_map header} *D_NET {net {header name_map}} *CONN {conn net}
        *CAP {cap conn} *RES {res cap} *END {done {conn cap res}}}
    set scale [dict create *C_UNIT 1.0 *R_UNIT 1.0]
    set delimiter :
    set section header
    set map {}
    set name {}
    set driver {}
    set receivers {}
    set caps {}
    set resistors {}
    set line_of {}
    set number 0
    set last 0

    foreach line [split [lipole::read_file $path] \n] {
        incr number
        set where "$path line $number"

        # split off a comment
        set comment {}
        set split [string first // $line]
        if {$split >= 0} {
            set comment [string trim [string range $line [expr {$split + 2}] end]]
            set line [string range $line 0 [expr {$split - 1}]]
        }
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        set last $number
        set key [lindex $words 0]
        if {$section eq "done"} { error "$where: text after *END (lipole writes one net per file)" }

        # header keywords
        if {$key in $header} {
            if {$section ne "header"} { error "$where: $key is only read in the header" }
            if {[dict exists $units $key]} {
                if {[llength $words] != 3} { error "$where: cannot read '[string trim $line]'" }
                set value [spef_number $where [lindex $words 1]]
                set unit [string toupper [lindex $words 2]]
                if {![dict exists $units $key $unit]} { error "$where: unit '$unit' of $key is not read" }
                dict set scale $key [expr {$value * [dict get $units $key $unit]}]
            } elseif {$key eq "*DELIMITER"} {
                set delimiter [lindex $words 1]
                if {[string length $delimiter] != 1} { error "$where: cannot read '[string trim $line]'" }
            }
            continue
        }

        # section keywords
        if {[dict exists $sections $key]} {
            lassign [dict get $sections $key] next allowed
            if {$section ni $allowed} { error "$where: $key is out of order" }
            set section $next
            if {$key eq "*D_NET"} {
                if {[llength $words] != 3} { error "$where: cannot read '[string trim $line]'" }
                set name [lindex $words 1]
                if {[dict exists $map $name]} { set name [dict get $map $name] }
                set total [expr {[spef_number $where [lindex $words 2]] * [dict get $scale *C_UNIT]}]
                set net_line $number
            } elseif {[llength $words] != 1} {
                error "$where: cannot read '[string trim $line]'"
            }
            continue
        }
        if {[regexp {^\*[A-Za-z_]} $key] && $key ni {*I *P}} { error "$where: unknown section $key" }

        # entries of the present section
        switch -- $section {
            name_map {
                if {[llength $words] != 2 || ![regexp {^\*[0-9]+$} $key]} {
                    error "$where: cannot read the name map entry '[string trim $line]'"
                }
                dict set map $key [lindex $words 1]
            }
            conn {
                if {$key eq "*P"} { error "$where: ports are not read (a lipole net joins instance pins only)" }
                if {$key ne "*I" || [llength $words] < 3} {
                    error "$where: cannot read the connection '[string trim $line]'"
                }
                set node [read_node $where $map $delimiter [lindex $words 1]]
                set direction [lindex $words 2]
                set cell {}
                set options [lrange $words 3 end]
                while {[llength $options]} {
                    set options [lassign $options option]
                    switch -- $option {
                        *D { set options [lassign $options cell] }
                        *L { set options [lassign $options load]; spef_number $where $load }
                        *C { set options [lassign $options x y]; spef_number $where $x; spef_number $where $y }
                        default { error "$where: cannot read the connection option '$option'" }
                    }
                }
                if {$cell eq {}} { error "$where: the connection $node gives no *D cell" }
                if {[dict exists $line_of $node]} { error "$where: $node is connected twice" }
                dict set line_of $node $number
                set split [string last : $node]
                set instance [string range $node 0 [expr {$split - 1}]]
                set pin [string range $node [expr {$split + 1}] end]
                if {$direction eq "O"} {
                    if {$driver ne {}} { error "$where: a second driver, $node" }
                    set driver [dict create instance $instance cell $cell pin $pin node $node]
                } elseif {$direction eq "I"} {
                    set entry [dict create cell $cell pin $pin node $node]
                    if {[regexp {^point\s+(\S+)$} $comment -> point]} { dict set entry point $point }
                    dict set receivers $instance $entry
                } else {
                    error "$where: direction '$direction' of $node is neither I nor O"
                }
            }
            cap {
                if {[llength $words] == 4} { error "$where: coupling capacitance is not read" }
                if {[llength $words] != 3} { error "$where: cannot read the capacitance '[string trim $line]'" }
                set node [read_node $where $map $delimiter [lindex $words 1]]
                set value [expr {[spef_number $where [lindex $words 2]] * [dict get $scale *C_UNIT]}]
                set owner [string range $node 0 [expr {[string last : $node] - 1}]]
                if {$owner ne $name && ![dict exists $line_of $node]} {
                    error "$where: $node is neither a node of $name nor a *CONN pin"
                }
                if {[dict exists $caps $node]} { error "$where: $node has a second capacitance" }
                if {$owner eq $name} { dict set line_of $node $number }
                dict set caps $node [number $value]
            }
            res {
                if {[llength $words] != 4} { error "$where: cannot read the resistor '[string trim $line]'" }
                set ends {}
                foreach token [lrange $words 1 2] {
                    set node [read_node $where $map $delimiter $token]
                    if {![dict exists $line_of $node]} {
                        error "$where: $token ($node) is not a known node (neither a *CONN pin nor a *CAP node)"
                    }
                    lappend ends $node
                }
                set value [expr {[spef_number $where [lindex $words 3]] * [dict get $scale *R_UNIT]}]
                lappend resistors [list {*}$ends [number $value] $number [lrange $words 1 2]]
            }
            default {
                error "$where: cannot read '[string trim $line]' in the $section section"
            }
        }
    }
    if {$section ne "done"} { error "$path line $last: the file ends without *END" }
    if {$driver eq {}} { error "$path line $net_line: net $name has no driver (*I with direction O)" }
    if {![dict size $receivers]} { error "$path line $net_line: net $name has no receivers" }

    # join the resistors, which must form one tree
    set group [dict create]
    foreach node [dict keys $line_of] { dict set group $node $node }
    foreach resistor $resistors {
        lassign $resistor first second value number tokens
        set roots [lmap node [list $first $second] {
            while {[dict get $group $node] ne $node} { set node [dict get $group $node] }
            set node
        }]
        if {[lindex $roots 0] eq [lindex $roots 1]} {
            error "$path line $number: the resistor between [join $tokens { and }] closes a loop"
        }
        dict set group [lindex $roots 1] [lindex $roots 0]
    }
    set root_of {}
    foreach node [dict keys $group] {
        set top $node
        while {[dict get $group $top] ne $top} { set top [dict get $group $top] }
        dict set root_of $node $top
    }
    set tree_root [dict get $root_of [dict get $driver node]]
    foreach resistor $resistors {
        lassign $resistor first second value number tokens
        if {[dict get $root_of $first] ne $tree_root} {
            error "$path line $number: the resistor between [join $tokens { and }] is not connected\
                to the tree of the driver pin [dict get $driver node]"
        }
    }
    dict for {node number} $line_of {
        if {[dict get $root_of $node] ne $tree_root} {
            error "$path line $number: $node is not connected to the tree of the driver pin [dict get $driver node]"
        }
    }

    # compare the total with the sum
    set sum 0.0
    dict for {node value} $caps { set sum [expr {$sum + $value}] }
    if {abs($sum - $total) > 1e-9 * max(1.0, abs($total))} {
        error "$path line $net_line: the total capacitance [number $total] is not the sum of *CAP,\
            [number $sum]"
    }
    return [dict create name $name driver $driver receivers $receivers caps $caps \
        resistors [lmap resistor $resistors {lrange $resistor 0 2}]]
}

# Verilog

# Connections of an instance, every input other than the arc's tied
# A cell's entry in sides gives either one level for each input or, for each
# arc pin, the levels of the other inputs, because no single vector lets
# every pin of AOI22x1 through.
proc lipole::nets::connections {cell arc_pin arc_net output_net sides} {
    set pins [cell_pins $cell]
    if {$pins eq {}} { error "cell $cell is not one of the net cells" }
    set levels [expr {[dict exists $sides $cell] ? [dict get $sides $cell] : {}}]
    if {[dict exists $levels $arc_pin] && [dict get $levels $arc_pin] ni {0 1}} {
        set levels [dict get $levels $arc_pin]
    }
    set connections {}
    foreach input [dict get $pins inputs] {
        if {$input eq $arc_pin} {
            lappend connections ".$input\($arc_net)"
        } elseif {[dict exists $levels $input] && [dict get $levels $input] in {0 1}} {
            lappend connections ".$input\(1'b[dict get $levels $input])"
        } else {
            error "sides gives no level 0 or 1 for input $input of $cell"
        }
    }
    lappend connections ".[dict get $pins output]\($output_net)"
    return [join $connections {, }]
}

proc lipole::nets::write_verilog {network path sides} {
    set name [dict get $network name]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} { error "net $name is not a plain Verilog name" }
    set driver [dict get $network driver]
    set cell [dict get $driver cell]
    set pins [cell_pins $cell]
    if {$pins eq {}} { error "cell $cell is not one of the net cells" }

    # ports
    set outputs {}
    dict for {instance entry} [dict get $network receivers] {
        lappend outputs ${instance}_[dict get [cell_pins [dict get $entry cell]] output]
    }
    set lines [list "// Generated by lipole nets: net $name" \
        "module $name (in, [join $outputs {, }]);" "  input in;"]
    foreach output $outputs { lappend lines "  output $output;" }
    lappend lines "  wire $name;" {}

    # instances
    lappend lines "  $cell [dict get $driver instance] ([connections $cell \
        [lindex [dict get $pins inputs] 0] in $name $sides]);"
    foreach {instance entry} [dict get $network receivers] output $outputs {
        set cell [dict get $entry cell]
        lappend lines "  $cell $instance ([connections $cell [dict get $entry pin] $name $output $sides]);"
    }
    lappend lines endmodule
    lipole::write_file $path [join $lines \n]\n
}

