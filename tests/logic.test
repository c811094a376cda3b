# Logic and arc tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require lipole
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
helpers::isolate logic

# Summarize arcs with their vectors sorted by pin
proc arc_rows {arcs} {
    set rows {}
    foreach arc $arcs {
        lappend rows [list [dict get $arc id] [dict get $arc sense] \
            [helpers::sorted [dict get $arc pullup]] [helpers::sorted [dict get $arc pulldown]]]
    }
    return [lsort -index 0 $rows]
}

# Read output levels at 0.70 V
test logic-1.1 {just inside 10% of the upper rail is high} -body {
    lipole::logic::level 0.631 0.70
} -result 1

test logic-1.2 {just inside 10% of the lower rail is low} -body {
    lipole::logic::level 0.069 0.70
} -result 0

test logic-1.3 {just past 10% of the upper rail fails} -body {
    lipole::logic::level 0.629 0.70
} -returnCodes error -result {output at 0.629 V is within neither 10% of a rail of 0.70 V}

test logic-1.4 {just past 10% of the lower rail fails} -body {
    lipole::logic::level 0.071 0.70
} -returnCodes error -result {output at 0.071 V is within neither 10% of a rail of 0.70 V}

test logic-1.5 {a value in the middle fails} -body {
    lipole::logic::level 0.35 0.70
} -returnCodes error -result {output at 0.35 V is within neither 10% of a rail of 0.70 V}

# Count input vectors
test logic-2.1 {vectors of two inputs count with the first input as the most significant bit} -body {
    lipole::logic::vectors {B A}
} -result {{B 0 A 0} {B 0 A 1} {B 1 A 0} {B 1 A 1}}

test logic-2.2 {vectors of no inputs is one empty vector} -body {
    lipole::logic::vectors {}
} -result {{}}

# Find arcs of hand-written tables
# The NAND2 table lists B first, as the kit does for NAND2x2.
set nand {
    {{B 0 A 0} {Y 1}} {{B 0 A 1} {Y 1}} {{B 1 A 0} {Y 1}} {{B 1 A 1} {Y 0}}
}
set xor {
    {{A 0 B 0} {Y 0}} {{A 0 B 1} {Y 1}} {{A 1 B 0} {Y 1}} {{A 1 B 1} {Y 0}}
}

test logic-3.1 {a NAND2 table gives exactly two negative unate arcs} -body {
    arc_rows [lipole::logic::arcs {inputs {B A} outputs Y} $nand]
} -result {{A->Y/B negative_unate {A 0 B 1} {A 1 B 1}} {B->Y/A negative_unate {A 1 B 0} {A 1 B 1}}}

test logic-3.2 {an XOR2 table gives four arcs of both senses} -body {
    arc_rows [lipole::logic::arcs {inputs {A B} outputs Y} $xor]
} -result [list \
    {A->Y/!B positive_unate {A 1 B 0} {A 0 B 0}} \
    {A->Y/B negative_unate {A 0 B 1} {A 1 B 1}} \
    {B->Y/!A positive_unate {A 0 B 1} {A 0 B 0}} \
    {B->Y/A negative_unate {A 1 B 0} {A 1 B 1}}]

test logic-3.3 {arc condition and pin of a NAND2 arc} -body {
    set arc [lindex [lipole::logic::arcs {inputs {B A} outputs Y} $nand] 0]
    dict filter $arc key pin output when
} -result {pin B output Y when A}

# The table of Y = A & !B names A first, while the cell lists B first.
set and_not {
    {{A 0 B 0} {Y 0}} {{A 0 B 1} {Y 0}} {{A 1 B 0} {Y 1}} {{A 1 B 1} {Y 0}}
}

test logic-3.4 {arcs read the table by pin name, not by position} -body {
    arc_rows [lipole::logic::arcs {inputs {B A} outputs Y} $and_not]
} -result {{A->Y/!B positive_unate {A 1 B 0} {A 0 B 0}} {B->Y/A negative_unate {A 1 B 0} {A 1 B 1}}}

helpers::finish
