# Every table point of the Liberty against ngspice

namespace eval lipole::tables {
    # a transient's longest step, at most this and a tenth of the slew, and
    # its length after the input's ramp: a base plus a multiple of the
    # table's own delay and slew at the point, rounded up to the base times
    # a power of 2 so that a table that moves a little keeps its decks in
    # the cache, and doubled on each of at most hint_rounds runs again of a
    # deck whose measures did not resolve
    variable step_limit 1e-12
    variable settle_base 100e-12
    variable settle_share 1.5
    variable hint_rounds 2

    # the delay and slew tables of each edge
    variable kinds {fall {delay cell_fall slew fall_transition} rise {delay cell_rise slew rise_transition}}
}

# Liberty reading

# Tokens of a Liberty text: strings, punctuation and words, with comments
# and line continuations taken out. A character that fits none of them,
# such as a quote that is never closed, is a token of its own, on which
# the parser stops.
proc lipole::tables::tokens {text} {
    set text [regsub -all {/\*.*?\*/} $text { }]
    set text [regsub -all {\\\r?\n} $text { }]
    return [regexp -all -inline {"[^"]*"|[{}():;,]|[^\s{}():;,"]+|\S} $text]
}

# Group of a Liberty text: {type T args A attrs {NAME VALUE ...} complex
# {{NAME ARGS} ...} groups {GROUP ...}}, the first group of the text.
proc lipole::tables::parse {text {where Liberty}} {
    set tokens [tokens $text]
    set position 0
    set group [statement $tokens position $where]
    if {[lindex $group 0] ne "group"} { error "$where: the text does not begin with a group" }
    return [lindex $group 1]
}

proc lipole::tables::word {tokens position where} {
    if {$position >= [llength $tokens]} { error "$where: the text ends inside a statement" }
    return [lindex $tokens $position]
}

# One statement from position on: {attr NAME VALUE}, {complex NAME ARGS}
# or {group GROUP}.
proc lipole::tables::statement {tokens positionName where} {
    upvar 1 $positionName position
    set name [word $tokens $position $where]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $name]} { error "$where: '$name' is not a statement's name" }
    incr position
    set next [word $tokens $position $where]
    incr position
    if {$next eq ":"} {
        set value {}
        while {[set token [word $tokens $position $where]] ne ";"} {
            if {$token in {\{ \} ( ) :}} { error "$where: '$token' inside the value of $name" }
            lappend value [string trim $token \"]
            incr position
        }
        incr position
        if {[llength $value] != 1} { error "$where: $name has [llength $value] values, not one" }
        return [list attr $name [lindex $value 0]]
    }
    if {$next ne "("} { error "$where: '$next' after $name, not ':' or '('" }
    set args {}
    while {[set token [word $tokens $position $where]] ne ")"} {
        incr position
        if {$token eq ","} continue
        if {$token in {\{ \} ( : ;}} { error "$where: '$token' among the arguments of $name" }
        lappend args [string trim $token \"]
    }
    incr position
    set after [word $tokens $position $where]
    incr position
    if {$after eq ";"} { return [list complex $name $args] }
    if {$after ne "\{"} { error "$where: '$after' after $name (...), not ';' or '\{'" }
    set group [dict create type $name args $args attrs {} complex {} groups {}]
    while {[word $tokens $position "$where, $name group"] ne "\}"} {
        set inner [statement $tokens position "$where, $name group"]
        switch -- [lindex $inner 0] {
            attr { dict set group attrs [lindex $inner 1] [lindex $inner 2] }
            complex { dict lappend group complex [lrange $inner 1 2] }
            group { dict lappend group groups [lindex $inner 1] }
        }
    }
    incr position
    return [list group $group]
}

# Subgroups of a group of one type.
proc lipole::tables::subgroups {group type} {
    return [lmap inner [dict get $group groups] {
        expr {[dict get $inner type] eq $type ? $inner : [continue]}
    }]
}

# Numbers of a quoted, comma-separated list, each a finite number.
proc lipole::tables::numbers {text where} {
    set values {}
    foreach word [split $text ,] {
        set word [string trim $word]
        if {![string is double -strict $word] || [regexp -nocase {nan|inf} $word]} {
            error "$where: '$word' is not a number"
        }
        lappend values $word
    }
    return $values
}

# A table group: {index_1 ... index_2 ... values ROWS}, each index ascending
# with two values or more, one row of values for each index_1 value.
proc lipole::tables::table {group where} {
    set found {}
    foreach entry [dict get $group complex] {
        lassign $entry name args
        if {$name in {index_1 index_2}} {
            if {[llength $args] != 1} { error "$where: $name has [llength $args] lists, not one" }
            dict set found $name [numbers [lindex $args 0] "$where $name"]
        } elseif {$name eq "values"} {
            dict set found values [lmap row $args {numbers $row "$where values"}]
        }
    }
    foreach name {index_1 index_2 values} {
        if {![dict exists $found $name]} { error "$where: the table has no $name" }
    }
    foreach name {index_1 index_2} {
        set index [dict get $found $name]
        if {[llength $index] < 2} { error "$where: $name has [llength $index] values, not two or more" }
        foreach a [lrange $index 0 end-1] b [lrange $index 1 end] {
            if {$b <= $a} { error "$where: $name does not ascend ($a, then $b)" }
        }
    }
    set rows [dict get $found values]
    if {[llength $rows] != [llength [dict get $found index_1]]} {
        error "$where: [llength $rows] rows of values for [llength [dict get $found index_1]] index_1 values"
    }
    foreach row $rows {
        if {[llength $row] != [llength [dict get $found index_2]]} {
            error "$where: a row holds [llength $row] values for [llength [dict get $found index_2]] index_2 values"
        }
    }
    return $found
}

# A library's thresholds and the timing groups of every cell:
# {thresholds {NAME VALUE ...} cells {CELL {GROUP ...}}}, each group
# {pin OUTPUT related_pin PIN when WHEN sense SENSE tables {cell_rise
# TABLE ...}}. Times must be in ps and loads in fF, as the tables are read.
proc lipole::tables::read_library {path} {
    set library [parse [lipole::read_file $path] $path]
    if {[dict get $library type] ne "library"} { error "$path: the first group is [dict get $library type], not library" }
    set attrs [dict get $library attrs]
    if {![dict exists $attrs time_unit] || [dict get $attrs time_unit] ne "1ps"} {
        error "$path: the time unit is not 1ps"
    }
    set load [lmap entry [dict get $library complex] {
        expr {[lindex $entry 0] eq "capacitive_load_unit" ? [lindex $entry 1] : [continue]}
    }]
    if {$load ne {{1 ff}}} { error "$path: the capacitive load unit is not (1, ff)" }
    set thresholds {}
    foreach name $lipole::liberty::thresholds {
        if {![dict exists $attrs $name]} { error "$path: the library gives no $name" }
        dict set thresholds $name [dict get $attrs $name]
    }
    lipole::reference::check_thresholds $thresholds $path
    set cells {}
    foreach cell [subgroups $library cell] {
        set name [lindex [dict get $cell args] 0]
        set groups {}
        foreach pin [subgroups $cell pin] {
            set output [lindex [dict get $pin args] 0]
            foreach timing [subgroups $pin timing] {
                set where "$path, cell $name pin $output"
                set attributes [dict get $timing attrs]
                foreach key {related_pin timing_sense} {
                    if {![dict exists $attributes $key]} { error "$where: a timing group has no $key" }
                }
                set when [expr {[dict exists $attributes when] ? [dict get $attributes when] : {}}]
                append where " from [dict get $attributes related_pin][expr {$when eq {} ? {} : " when $when"}]"
                set tables {}
                foreach kind $lipole::liberty::tables {
                    set found [subgroups $timing $kind]
                    if {[llength $found] != 1} { error "$where: [llength $found] $kind tables, not one" }
                    dict set tables $kind [table [lindex $found 0] "$where $kind"]
                }
                lappend groups [dict create pin $output related_pin [dict get $attributes related_pin] \
                    when $when sense [dict get $attributes timing_sense] tables $tables]
            }
        }
        dict set cells $name $groups
    }
    if {![dict size $cells]} { error "$path: the library holds no cell" }
    return [dict create thresholds $thresholds cells $cells]
}

# Side levels of a when: a conjunction of pins, each plain (1) or negated
# with ! (0).
proc lipole::tables::when_levels {when} {
    set levels {}
    if {$when eq {}} { return $levels }
    foreach literal [split $when &] {
        set literal [string trim $literal]
        if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $literal -> bar pin]} {
            error "when '$when': '$literal' is not a pin or a negated pin"
        }
        if {[dict exists $levels $pin]} { error "when '$when' names $pin twice" }
        dict set levels $pin [expr {$bar eq {} ? 1 : 0}]
    }
    return $levels
}

# Cases to compare

# The cases of a library's cell: one for each timing group, each
# {cell C label L states {ID {pin P output O sides S sense S}} index_1 ...
# index_2 ... tables {delay {fall ROWS rise ROWS} slew {...}}}. A group
# with a when is its own side state; a group without when takes the states
# of its pin and output that have one, or, if none has, runs as it stands,
# on a cell whose only input is its pin.
proc lipole::tables::library_cases {cell groups inputs} {
    variable kinds
    set states {}
    foreach group $groups {
        if {[dict get $group when] eq {}} continue
        set pin [dict get $group related_pin]
        set sides [when_levels [dict get $group when]]
        set named [lsort [concat [dict keys $sides] [list $pin]]]
        if {$named ne [lsort $inputs]} {
            error "cell $cell: $pin->[dict get $group pin] when [dict get $group when] does not give every other input a level"
        }
        dict set states [dict get $group pin] $pin "$pin->[dict get $group pin]/[dict get $group when]" \
            [dict create pin $pin output [dict get $group pin] sides $sides sense [dict get $group sense]]
    }
    set cases {}
    foreach group $groups {
        set pin [dict get $group related_pin]
        set output [dict get $group pin]
        set label $pin->$output
        if {[dict get $group when] ne {}} {
            append label /[dict get $group when]
            set chosen [dict create $label [dict get $states $output $pin $label]]
        } elseif {[dict exists $states $output $pin]} {
            set chosen [dict get $states $output $pin]
        } elseif {$inputs eq [list $pin]} {
            set chosen [dict create $label [dict create pin $pin output $output sides {} sense [dict get $group sense]]]
        } else {
            error "cell $cell: $label has no when and no group of that pin has one"
        }
        set tables [dict get $group tables]
        set index_1 [dict get $tables cell_rise index_1]
        set index_2 [dict get $tables cell_rise index_2]
        set rows {}
        dict for {edge names} $kinds {
            dict for {kind name} $names {
                set table [dict get $tables $name]
                if {[dict get $table index_1] ne $index_1 || [dict get $table index_2] ne $index_2} {
                    error "cell $cell $label: $name has another index than cell_rise"
                }
                dict set rows $kind $edge [dict get $table values]
            }
        }
        lappend cases [dict create cell $cell label $label states $chosen index_1 $index_1 \
            index_2 $index_2 tables $rows]
    }
    return $cases
}

# Points of a table, each {kind x y} in the index's units. Every point
# (every) is each point of its index (grid) and the centre of each grid
# cell (centre). The sample keeps the grid points of the fastest and the
# slowest slew at the two lightest and the heaviest load, and the centres
# of the first and last slew interval in the first and last load interval:
# the slow-slew and light-load ends of the grid and its corners.
proc lipole::tables::points {index_1 index_2 {which every}} {
    if {$which ni {every sample}} { error "points '$which' are neither every nor sample" }
    set last_1 [expr {[llength $index_1] - 1}]
    set last_2 [expr {[llength $index_2] - 1}]
    set result {}
    foreach x $index_1 i [lsearch -all $index_1 *] {
        foreach y $index_2 j [lsearch -all $index_2 *] {
            if {$which eq "sample" && !(($i == 0 || $i == $last_1) && ($j < 2 || $j == $last_2))} continue
            lappend result [list grid $x $y]
        }
    }
    foreach x0 [lrange $index_1 0 end-1] x1 [lrange $index_1 1 end] i [lrange [lsearch -all $index_1 *] 0 end-1] {
        foreach y0 [lrange $index_2 0 end-1] y1 [lrange $index_2 1 end] j [lrange [lsearch -all $index_2 *] 0 end-1] {
            if {$which eq "sample" && !(($i == 0 || $i == $last_1 - 1) && ($j == 0 || $j == $last_2 - 1))} continue
            lappend result [list centre [expr {0.5 * ($x0 + $x1)}] [expr {0.5 * ($y0 + $y1)}]]
        }
    }
    return $result
}

# A table's value at a point as a Liberty reader takes it: the entry
# itself at a grid point, read bilinearly between the grid points.
proc lipole::tables::read_point {index_1 index_2 rows x y} {
    return [lipole::libflow::interpolate $index_1 $index_2 $rows $x $y]
}

# Key of a point, exact in the numbers' own text.
proc lipole::tables::point_key {x y} {
    return [format %.9g,%.9g $x $y]
}

# Transients

# The arc of a side state in the form the deck builders take: its pull-down
# vector holds the pin at the level that brings the output low.
proc lipole::tables::arc {id state} {
    set pin [dict get $state pin]
    switch -- [dict get $state sense] {
        positive_unate { set low 0 }
        negative_unate { set low 1 }
        default { error "$id: a side state must be positive_unate or negative_unate, not [dict get $state sense]" }
    }
    set pulldown [dict merge [dict get $state sides] [dict create $pin $low]]
    set pullup [dict merge [dict get $state sides] [dict create $pin [expr {1 - $low}]]]
    return [dict create id $id pin $pin output [dict get $state output] pulldown $pulldown pullup $pullup]
}

# One transient a load on one side state, edge and input slew: a straight
# input ramp whose slew thresholds lie the Liberty slew apart, the other
# inputs at the state's levels, the output into a lumped capacitor. Loads
# and settles (the time after the ramp) in F and s, one of each a load.
# Each transient ends half a step past a whole number of steps, and its
# longest step is 0.999 of the step: XOR2xp5_ASAP7_75t_R runs of 3 ns and
# more at ss and ff stopped at their last point with "timestep too small"
# otherwise.
proc lipole::deck::table {target topology arc edge slew loads settles thresholds} {
    set cell [dict get $topology cell]
    set corner [dict get $target corner]
    set supply [lipole::corner $corner supply]
    set pin [dict get $arc pin]
    if {$edge ni {fall rise}} { error "$cell [dict get $arc id]: edge '$edge' is neither fall nor rise" }
    if {![llength $loads] || [llength $loads] != [llength $settles]} {
        error "$cell [dict get $arc id]: [llength $loads] loads and [llength $settles] settling times"
    }
    set on [expr {$edge eq "fall" ? "pulldown" : "pullup"}]
    set ports [port_nodes $topology [dict get $arc $on] [dict get $arc output]]
    set ports [lipole::reference::place $topology $ports $pin in]
    set input [input_direction $arc $edge]
    set derate [dict get $thresholds slew_derate_from_library]
    set transients {}
    set values {}
    set ramp {}
    set index 0
    foreach load $loads settle $settles {
        incr index
        set timing [edge_timing $supply $slew $settle $lipole::tables::step_limit $thresholds $input $edge]
        set ramp [lindex [input_edge $arc $edge $supply [dict get $timing begin] [dict get $timing ramp]] 1]
        set step [format %.4g [expr {min($lipole::tables::step_limit, $slew / 10.0)}]]
        set stop [format %.6g [expr {(ceil([dict get $timing stop] / $step - 1e-9) + 0.5) * $step}]]
        lappend transients "alter cload = [format %.6g $load]" \
            "tran $step $stop 0 [format %.6g [expr {0.999 * $step}]]" \
            {*}[lipole::reference::edge_measures $index v(out) $input $edge $timing $derate] \
            "set point_$index = \"\$&delay_$index \$&slew_$index\""
        lappend values "\$point_$index"
    }
    set map [concat [common_map $target $cell] [list @ARC@ [dict get $arc id] @EDGE@ $edge \
        @SLEW@ [format %.6g $slew] @LOADS@ [join [lmap load $loads {format %.6g $load}]] \
        @RAMP@ $ramp @LOAD@ [format %.6g [lindex $loads 0]] @PORTS@ [join $ports] \
        @TRANSIENTS@ [join $transients \n] @VALUES@ [join $values]]]
    set text [string map $map [template table]]
    set name [safe table-$cell-$corner-[dict get $arc id]-$edge-[format %g [expr {$slew * 1e12}]]ps]
    return [dict create name $name text $text outputs {table.txt 1}]
}

# Delay and slew in ps of each load of a finished table run, every slew a
# positive number. A delay may be negative: on a slow input edge a light
# load can pass its threshold before the input does.
proc lipole::tables::read_run {path name count} {
    if {[catch {lipole::run::read_table $path} rows]} { error "deck $name: $rows" }
    set row [lindex $rows 0]
    if {[llength $rows] != 1 || [llength $row] != 2 * $count} {
        error "deck $name: $path holds [llength [concat {*}$rows]] values, not the [expr {2 * $count}] of one row"
    }
    set result {}
    foreach {delay slew} $row {
        if {$slew <= 0.0} { error "deck $name: $path gives the slew $slew, not a positive time" }
        lappend result [list [expr {$delay * 1e12}] [expr {$slew * 1e12}]]
    }
    return $result
}

# Run the transients that the requests ask for: requests map {CELL ID} to
# {cell CELL state S edges {EDGE {SLEW_PS {LOAD_FF HINT_PS ...}}}}, the hint
# being the latest time past the input's threshold that the table puts the
# output's last threshold at. Returns {CELL ID} -> EDGE -> point key ->
# {delay slew} in ps.
proc lipole::tables::measure {target requests thresholds} {
    variable hint_rounds
    set runs {}
    set topologies {}
    dict for {state_key request} $requests {
        set arc [arc [lindex $state_key 1] [dict get $request state]]
        set cell [dict get $request cell]
        if {![dict exists $topologies $cell]} { dict set topologies $cell [lipole::reference::topology $target $cell] }
        dict for {edge slews} [dict get $request edges] {
            dict for {slew loads} $slews {
                lappend runs [dict create cell $cell arc $arc key $state_key edge $edge slew $slew \
                    loads [lsort -real [dict keys $loads]] hints $loads]
            }
        }
    }
    set done [lipole::run::rounds [llength $runs] [list apply {{runs topologies target thresholds index round} {
        set run [lindex $runs $index]
        set loads [dict get $run loads]
        set settles [lmap load $loads {expr {2 ** $round * [lipole::tables::settle [dict get $run hints $load]]}}]
        lipole::deck::table $target [dict get $topologies [dict get $run cell]] [dict get $run arc] \
            [dict get $run edge] [expr {[dict get $run slew] * 1e-12}] \
            [lmap load $loads {expr {$load * 1e-15}}] $settles $thresholds
    }} $runs $topologies $target $thresholds] $hint_rounds [dict get $target runs] "table runs"]
    set results {}
    foreach index [lsearch -all $runs *] {
        set run [lindex $runs $index]
        lassign [dict get $done $index] deck entry
        set figures [read_run [file join $entry table.txt] [dict get $deck name] [llength [dict get $run loads]]]
        foreach load [dict get $run loads] figure $figures {
            dict set results [dict get $run key] [dict get $run edge] \
                [point_key [dict get $run slew] $load] $figure
        }
    }
    return $results
}

# Time after the ramp for a hint in ps: the base times the least power of
# 2 that covers the base plus the share of the hint.
proc lipole::tables::settle {hint} {
    variable settle_base
    variable settle_share
    set needed [expr {$settle_base + $settle_share * max($hint, 0.0) * 1e-12}]
    set settle $settle_base
    while {$settle < $needed} { set settle [expr {2.0 * $settle}] }
    return $settle
}

# Comparison

# Requests for the points of every case (see measure), with the latest
# hint that any case gives a point.
proc lipole::tables::requests {cases {which every}} {
    variable kinds
    set requests {}
    foreach case $cases {
        set index_1 [dict get $case index_1]
        set index_2 [dict get $case index_2]
        dict for {id state} [dict get $case states] {
            set state_key [list [dict get $case cell] $id]
            dict set requests $state_key cell [dict get $case cell]
            dict set requests $state_key state $state
            foreach edge [dict keys $kinds] {
                foreach point [points $index_1 $index_2 $which] {
                    lassign $point kind x y
                    set hint [expr {[read_point $index_1 $index_2 [dict get $case tables delay $edge] $x $y] \
                        + [read_point $index_1 $index_2 [dict get $case tables slew $edge] $x $y]}]
                    if {![dict exists $requests $state_key edges $edge $x $y] \
                            || [dict get $requests $state_key edges $edge $x $y] < $hint} {
                        dict set requests $state_key edges $edge $x $y $hint
                    }
                }
            }
        }
    }
    return $requests
}

# Every figure of every case against ngspice: a list of {share error_ps
# error_pct liberty_ps ngspice_ps label cell case kind states}, one for
# each delay and slew at each point and edge. A case of more than one state
# takes, at each point, the greatest of their ngspice figures, as its table
# takes the greatest.
proc lipole::tables::compare {cases results {which every}} {
    variable kinds
    set figures {}
    foreach case $cases {
        set index_1 [dict get $case index_1]
        set index_2 [dict get $case index_2]
        foreach edge [dict keys $kinds] {
            foreach point [points $index_1 $index_2 $which] {
                lassign $point where x y
                set key [point_key $x $y]
                set measured {}
                foreach id [dict keys [dict get $case states]] {
                    set state_key [list [dict get $case cell] $id]
                    if {![dict exists $results $state_key $edge $key]} {
                        error "no ngspice run of [dict get $case cell] $id $edge at $key"
                    }
                    lappend measured [dict get $results $state_key $edge $key]
                }
                foreach kind {delay slew} position {0 1} {
                    set expected [tcl::mathfunc::max {*}[lmap pair $measured {lindex $pair $position}]]
                    set value [read_point $index_1 $index_2 [dict get $case tables $kind $edge] $x $y]
                    set label [format "%s %s %s %s %s at %s ps, %s fF (%s)" [dict get $case cell] \
                        [dict get $case label] [dict get $kinds $edge $kind] $edge $kind [lipole::fmt $x] \
                        [lipole::fmt $y] $where]
                    lappend figures [list [lipole::dcalc::share $value $expected] \
                        [expr {$value - $expected}] [expr {100.0 * ($value - $expected) / $expected}] \
                        $value $expected $label [dict get $case cell] [dict get $case label] $kind \
                        [dict keys [dict get $case states]]]
                }
            }
        }
    }
    return $figures
}

# Figures of a delivered library at a corner against ngspice on a target,
# at every point or the sample.
proc lipole::tables::library_figures {target path {which every}} {
    set library [read_library $path]
    set cases {}
    dict for {cell groups} [dict get $library cells] {
        set topology [lipole::reference::topology $target $cell]
        lappend cases {*}[library_cases $cell $groups [dict get $topology inputs]]
    }
    set results [measure $target [requests $cases $which] [dict get $library thresholds]]
    return [compare $cases $results $which]
}

# Worst share, error and median of each kind of figure: {delay {share S
# label L worst_pct P median_pct M count N} slew {...}}.
proc lipole::tables::summary {figures} {
    set result {}
    foreach kind {delay slew} {
        set chosen [lmap figure $figures {expr {[lindex $figure 8] eq $kind ? $figure : [continue]}}]
        if {![llength $chosen]} { error "no $kind figure to judge" }
        lassign [lipole::dcalc::worst [lmap figure $chosen {list [lindex $figure 0] [lindex $figure 5]}]] share label
        set magnitudes [lmap figure $chosen {expr {abs([lindex $figure 2])}}]
        dict set result $kind [dict create share $share label $label \
            worst_pct [tcl::mathfunc::max {*}$magnitudes] median_pct [lipole::dcalc::median $magnitudes] \
            count [llength $chosen]]
    }
    return $result
}

# The stage

# Cases of the timing model's tables at a corner, for every arc of the
# corner's cells, those that signoff/pending leaves out of the library
# too: each side state as its when group, and the slowest of the states of
# a pin and output as its group without when.
proc lipole::tables::job_cases {corner} {
    variable kinds
    set cases {}
    foreach cell [lipole::libflow::cells $corner] {
        set model [lipole::driver::load [lipole::driver::path $corner $cell models]]
        dict for {pair ids} [lipole::libflow::pairs $model] {
            lassign $pair pin output
            set path [lipole::libflow::job_path $corner $cell [join $pair ->] tables]
            set tables [lipole::read_file $path]
            set states {}
            set slowest {}
            foreach id $ids {
                set record [dict get $model arcs $id]
                set sides [dict remove [dict get $record pulldown vector] $pin]
                set state [dict create pin $pin output $output sides $sides sense [dict get $record sense]]
                dict set states $id $state
                set rows {}
                foreach edge [dict keys $kinds] {
                    foreach kind {delay slew} {
                        set table [dict get $tables states $id $edge $kind]
                        dict set rows $kind $edge $table
                        dict lappend slowest $kind,$edge $table
                    }
                }
                lappend cases [dict create cell $cell label $id states [dict create $id $state] \
                    index_1 [dict get $tables index_1] index_2 [dict get $tables index_2] tables $rows]
            }
            if {[llength $ids] < 2} continue
            set rows {}
            dict for {key list} $slowest {
                lassign [split $key ,] kind edge
                dict set rows $kind $edge [lipole::libflow::slowest $list]
            }
            lappend cases [dict create cell $cell label [join $pair ->] states $states \
                index_1 [dict get $tables index_1] index_2 [dict get $tables index_2] tables $rows]
        }
    }
    return $cases
}

# Keys of signoff/pending that a case's miss needs: every case whose worst
# share passes 1, by CELL/CORNER/LABEL, with its worst figure. A group
# without when is left out of the library with any of its states, so its
# miss needs no key of its own when keys leave out one of them.
proc lipole::tables::misses {figures corner {keys {}}} {
    set found {}
    foreach figure $figures {
        lassign $figure share
        if {$share <= 1.0} continue
        set states [lindex $figure 9]
        if {[llength $states] > 1 && [llength [lmap id $states {
            expr {[lipole::libflow::arc_key [lindex $figure 6] $corner $id] in $keys ? $id : [continue]}
        }]]} continue
        set key [lipole::libflow::arc_key [lindex $figure 6] $corner [lindex $figure 7]]
        if {![dict exists $found $key] || [lindex [dict get $found $key] 0] < $share} {
            dict set found $key $figure
        }
    }
    return $found
}

# Problems between the misses of a corner and signoff/pending: a miss
# without its row, and an arc row of the corner that no longer misses.
proc lipole::tables::miss_problems {found corner keys} {
    set problems {}
    dict for {key figure} $found {
        if {$key ni $keys} {
            lappend problems [format "%s misses and is not in signoff/pending: %s, %.2f ps against %.2f ps (%+.1f%%, share %.3f)" \
                $key [lindex $figure 5] [lindex $figure 3] [lindex $figure 4] [lindex $figure 2] [lindex $figure 0]]
        }
    }
    foreach key $keys {
        if {![regexp {^lipole-arc:[^/]+/(\w+)/} $key -> row_corner] || $row_corner ne $corner} continue
        if {![dict exists $found $key]} {
            lappend problems "$key stands in signoff/pending but its tables no longer miss"
        }
    }
    return $problems
}

# Every table point of the timing model of each corner against ngspice on
# the kit's netlists; writes build/tables/CORNER.tcl and returns the
# problems with signoff/pending.
proc lipole::tables::stage {corners} {
    set problems {}
    set keys [lipole::flow::pending_keys]
    foreach corner $corners {
        set start [clock milliseconds]
        set target [lipole::deck::kit_target $corner]
        set cases [job_cases $corner]
        set cell [dict get [lindex $cases 0] cell]
        set thresholds [dict get [lipole::liberty::header $cell $corner] thresholds]
        set requests [requests $cases]
        lipole::flow::log "running every table point of [llength $cases] groups at $corner"
        set results [measure $target $requests $thresholds]
        set figures [compare $cases $results]
        set found [misses $figures $corner $keys]
        set summary [summary $figures]
        lipole::write_file [lipole::build_dir tables $corner.tcl] [dict create corner $corner \
            commit [lipole::report::commit] workers [lipole::run::jobs] \
            seconds [lipole::flow::seconds $start] summary $summary misses $found figures $figures]
        dict for {kind entry} $summary {
            lipole::flow::log [format "%s %s: worst share %.3f at %s, worst %.2f%%, median %.2f%% over %d figures" \
                $corner $kind [dict get $entry share] [dict get $entry label] [dict get $entry worst_pct] \
                [dict get $entry median_pct] [dict get $entry count]]
        }
        lappend problems {*}[miss_problems $found $corner $keys]
    }
    return $problems
}
