# Logic function and arcs from DC runs

namespace eval lipole::logic {
    variable rail_share 0.1
}

# Every assignment of the inputs, the first input as the most significant bit.
proc lipole::logic::vectors {inputs} {
    set count [llength $inputs]
    set vectors {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set vector {}
        for {set bit 0} {$bit < $count} {incr bit} {
            dict set vector [lindex $inputs $bit] [expr {($code >> ($count - 1 - $bit)) & 1}]
        }
        lappend vectors $vector
    }
    return $vectors
}

proc lipole::logic::level {value supply} {
    variable rail_share
    if {$value >= (1.0 - $rail_share) * $supply} { return 1 }
    if {$value <= $rail_share * $supply} { return 0 }
    error "output at [lipole::fmt $value 4] V is within neither 10% of a rail of $supply V"
}

# Run every input vector and read each output's level.
proc lipole::logic::truth {target topology} {
    set vectors [vectors [dict get $topology inputs]]
    set deck [lipole::deck::logic $target $topology $vectors]
    set entry [lindex [lipole::run::batch [list $deck] [dict get $target runs]] 0]
    set row [lindex [lipole::run::read_table [file join $entry logic.txt]] 0]
    set outputs [dict get $topology outputs]
    set supply [lipole::corner [dict get $target corner] supply]
    set expected [expr {1 + [llength $vectors] * [llength $outputs]}]
    if {[llength $row] != $expected} {
        error "logic run of [dict get $topology cell] gave [llength $row] values, not $expected"
    }
    set table {}
    set column 1
    foreach vector $vectors {
        set levels {}
        foreach output $outputs {
            set value [lindex $row $column]
            if {[catch {level $value $supply} bit]} {
                error "[dict get $topology cell] at vector $vector, output $output: $bit"
            }
            dict set levels $output $bit
            incr column
        }
        lappend table [list $vector $levels]
    }
    return $table
}

proc lipole::logic::when {side} {
    set terms {}
    dict for {pin bit} $side {
        lappend terms [expr {$bit ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# Arcs: for each output, input and side state of the other inputs where a
# change of that input changes the output.
proc lipole::logic::arcs {topology table} {
    set inputs [dict get $topology inputs]
    set lookup {}
    foreach entry $table {
        lassign $entry vector levels
        dict set lookup [lmap input $inputs {dict get $vector $input}] $levels
    }
    set arcs {}
    foreach output [dict get $topology outputs] {
        foreach pin $inputs {
            set others [lsearch -all -inline -exact -not $inputs $pin]
            foreach side [vectors $others] {
                set low [dict create]
                set high [dict create]
                foreach input $inputs {
                    if {$input eq $pin} {
                        dict set low $input 0
                        dict set high $input 1
                    } else {
                        dict set low $input [dict get $side $input]
                        dict set high $input [dict get $side $input]
                    }
                }
                set out_low [dict get $lookup [dict values $low] $output]
                set out_high [dict get $lookup [dict values $high] $output]
                if {$out_low == $out_high} continue
                set condition [when $side]
                set id "$pin->$output[expr {$condition eq {} ? {} : "/$condition"}]"
                if {$out_high} {
                    set sense positive_unate
                    set pullup $high
                    set pulldown $low
                } else {
                    set sense negative_unate
                    set pullup $low
                    set pulldown $high
                }
                lappend arcs [dict create id $id pin $pin output $output when $condition \
                    sense $sense pullup $pullup pulldown $pulldown]
            }
        }
    }
    return $arcs
}
