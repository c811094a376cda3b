# Truth table and arc tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require lipole
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
helpers::isolate truth

set cells {
    INVx1_ASAP7_75t_R NAND2x2_ASAP7_75t_L AOI22x1_ASAP7_75t_SL
    XOR2xp5_ASAP7_75t_R FAx1_ASAP7_75t_L BUFx8_ASAP7_75t_SL
}
set topologies {}
set tables {}

# Prepare a cell once and keep its topology
proc topology {cell} {
    global topologies
    if {![dict exists $topologies $cell]} {
        dict set topologies $cell [lipole::kit::prepare $cell]
    }
    return [dict get $topologies $cell]
}

# Run a cell's logic deck once at tt and keep its table
proc truth_table {cell} {
    global tables
    if {![dict exists $tables $cell]} {
        dict set tables $cell [lipole::logic::truth [lipole::deck::kit_target tt] [topology $cell]]
    }
    return [dict get $tables $cell]
}

# Read a truth file as pairs of input and output levels
proc read_truth {path} {
    set table {}
    set number 0
    foreach line [split [lipole::read_file $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} continue
        if {![regexp {^([^:]*):([^:]*)$} $line -> left right]} {
            error "line $number of $path has no single ':'"
        }
        set entry {}
        foreach side [list $left $right] {
            set levels {}
            foreach word $side {
                if {![regexp {^(\w+)=([01])$} $word -> pin bit]} {
                    error "line $number of $path: '$word' is not PIN=0 or PIN=1"
                }
                dict set levels $pin $bit
            }
            lappend entry $levels
        }
        lappend table $entry
    }
    return $table
}

# Write a vector as PIN=bit words in the cell's input order
proc vector_text {vector inputs} {
    return [join [lmap input $inputs {string cat $input = [dict get $vector $input]}]]
}

# Key each row of a table by its input bits in the cell's order
proc table_rows {table inputs source} {
    set rows {}
    foreach entry $table {
        lassign $entry vector levels
        if {[lsort [dict keys $vector]] ne [lsort $inputs]} {
            error "$source has a vector on pins [dict keys $vector], not on $inputs"
        }
        dict set rows [lmap input $inputs {dict get $vector $input}] $levels
    }
    return $rows
}

# List every vector where the run and the truth file disagree
proc truth_mismatches {topology path run} {
    set inputs [dict get $topology inputs]
    set expected [table_rows [read_truth $path] $inputs $path]
    set found [table_rows $run $inputs "the run"]
    set mismatches {}
    foreach vector [lipole::logic::vectors $inputs] {
        set key [dict values $vector]
        set text [vector_text $vector $inputs]
        if {![dict exists $expected $key]} {
            lappend mismatches "vector $text: missing from the file"
            continue
        }
        if {![dict exists $found $key]} {
            lappend mismatches "vector $text: missing from the run"
            continue
        }
        foreach output [dict get $topology outputs] {
            set want [expr {[dict exists $expected $key $output] ? [dict get $expected $key $output] : "none"}]
            set got [dict get $found $key $output]
            if {$got ne $want} {
                lappend mismatches "vector $text: $output is $got in the run, $want in the file"
            }
        }
    }
    return $mismatches
}

# Read an arc file as a dict of id and sense
proc read_arcs {path} {
    set arcs {}
    set number 0
    foreach line [split [lipole::read_file $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} continue
        if {[llength $line] != 2 || [lindex $line 1] ni {positive_unate negative_unate}} {
            error "line $number of $path is not an arc id and a sense"
        }
        if {[dict exists $arcs [lindex $line 0]]} {
            error "line $number of $path repeats arc [lindex $line 0]"
        }
        dict set arcs {*}$line
    }
    return $arcs
}

# List missing, extra, repeated and wrongly sensed arcs by id
proc arc_differences {expected arcs} {
    set found {}
    set problems {}
    foreach arc $arcs {
        set id [dict get $arc id]
        if {[dict exists $found $id]} { lappend problems "repeated $id" }
        dict set found $id [dict get $arc sense]
    }
    dict for {id sense} $expected {
        if {![dict exists $found $id]} {
            lappend problems "missing $id"
        } elseif {[dict get $found $id] ne $sense} {
            lappend problems "$id is [dict get $found $id], not $sense"
        }
    }
    dict for {id sense} $found {
        if {![dict exists $expected $id]} { lappend problems "extra $id" }
    }
    return $problems
}

# Count arcs of each output
proc arc_counts {topology arcs} {
    set counts {}
    foreach output [dict get $topology outputs] {
        dict set counts $output 0
    }
    foreach arc $arcs {
        dict incr counts [dict get $arc output]
    }
    return $counts
}

proc truth_file {cell} {
    return [file join $helpers::cases truth $cell.txt]
}

proc arc_file {cell} {
    return [file join $helpers::cases arcs $cell.txt]
}

# Compare each cell's run with its truth file
set number 0
foreach cell $cells {
    test truth-1.[incr number] "$cell at tt matches its truth file" -body {
        truth_mismatches [topology $cell] [truth_file $cell] [truth_table $cell]
    } -result {}
}

test truth-1.7 {every truth file lists the pins in the cell's order} -body {
    set misordered {}
    foreach cell $cells {
        set order [list [dict get [topology $cell] inputs] [dict get [topology $cell] outputs]]
        foreach entry [read_truth [truth_file $cell]] {
            if {[lmap levels $entry {dict keys $levels}] ne $order} {
                lappend misordered $cell
                break
            }
        }
    }
    return $misordered
} -result {}

# Plant a wrong level in a copy of the NAND2x2 file
test truth-2.1 {a flipped level in a copy is reported at exactly its vector} -setup {
    set folder [makeDirectory planted]
    set copy [file join $folder NAND2x2_ASAP7_75t_L.txt]
    set text [lipole::read_file [truth_file NAND2x2_ASAP7_75t_L]]
    lipole::write_file $copy [string map {"B=1 A=1 : Y=0" "B=1 A=1 : Y=1"} $text]
} -body {
    set cell NAND2x2_ASAP7_75t_L
    list [string equal $text [lipole::read_file $copy]] \
        [truth_mismatches [topology $cell] $copy [truth_table $cell]]
} -cleanup {
    removeDirectory planted
} -result {0 {{vector B=1 A=1: Y is 0 in the run, 1 in the file}}}

test truth-2.2 {a vector left out of the file is reported} -setup {
    set folder [makeDirectory planted]
    set copy [file join $folder INVx1_ASAP7_75t_R.txt]
    set text [lipole::read_file [truth_file INVx1_ASAP7_75t_R]]
    lipole::write_file $copy [string map {"A=1 : Y=0\n" ""} $text]
} -body {
    set cell INVx1_ASAP7_75t_R
    truth_mismatches [topology $cell] $copy [truth_table $cell]
} -cleanup {
    removeDirectory planted
} -result {{vector A=1: missing from the file}}

# Compare arcs of the run with the hand lists
test truth-3.1 {FAx1 arcs of the run match the hand list} -body {
    set cell FAx1_ASAP7_75t_L
    arc_differences [read_arcs [arc_file $cell]] \
        [lipole::logic::arcs [topology $cell] [truth_table $cell]]
} -result {}

test truth-3.2 {XOR2xp5 arcs of the run match the hand list} -body {
    set cell XOR2xp5_ASAP7_75t_R
    arc_differences [read_arcs [arc_file $cell]] \
        [lipole::logic::arcs [topology $cell] [truth_table $cell]]
} -result {}

test truth-3.3 {a changed hand list is reported by id} -body {
    set expected [read_arcs [arc_file XOR2xp5_ASAP7_75t_R]]
    dict unset expected A->Y/B
    dict set expected B->Y/A positive_unate
    dict set expected A->Y/!A positive_unate
    set arcs [lipole::logic::arcs [topology XOR2xp5_ASAP7_75t_R] \
        [truth_table XOR2xp5_ASAP7_75t_R]]
    lsort [arc_differences $expected $arcs]
} -result {{B->Y/A is negative_unate, not positive_unate} {extra A->Y/B} {missing A->Y/!A}}

# Count arcs of each output
test truth-4.1 {FAx1 has 6 arcs on CON and 12 on SN} -body {
    set cell FAx1_ASAP7_75t_L
    set arcs [lipole::logic::arcs [topology $cell] [truth_table $cell]]
    list [arc_counts [topology $cell] $arcs] [dict size [read_arcs [arc_file $cell]]]
} -result {{CON 6 SN 12} 18}

test truth-4.2 {XOR2xp5 has 4 arcs} -body {
    set cell XOR2xp5_ASAP7_75t_R
    set arcs [lipole::logic::arcs [topology $cell] [truth_table $cell]]
    list [arc_counts [topology $cell] $arcs] [dict size [read_arcs [arc_file $cell]]]
} -result {{Y 4} 4}

helpers::finish
