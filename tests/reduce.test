# RC tree reduction tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require lipole
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
helpers::isolate reduce

# Build a network of receivers {INSTANCE NODE} driven from drv:Y
proc network {receivers resistors {caps {}}} {
    set sinks {}
    foreach {instance node} $receivers {
        dict set sinks $instance [dict create cell INVx1_ASAP7_75t_R pin A node $node point $node]
    }
    return [dict create driver {instance drv cell INVx1_ASAP7_75t_R pin Y node drv:Y} \
        receivers $sinks caps $caps resistors $resistors]
}

# Compare values with the expected ones within 0.1%
proc within {values expected} {
    lmap value $values goal $expected {
        expr {[helpers::relative $value $goal] < 1e-3 ? "ok" : "$value, not $goal"}
    }
}

puts "reduce.test: reducing a two-segment net"

# Two-segment net:
#   drv:Y -- 0.2 kohm -- a (1.5 fF) -- 0.3 kohm -- u1:A (1.0 fF wire, 0.5 fF pin)
# Capacitance downstream is 3.0 fF below R1 and 1.5 fF below R2:
#   m1(a) = -0.2 * 3.0 = -0.6 ps
#   m1(u1:A) = -0.6 - 0.3 * 1.5 = -1.05 ps
#   y1 = 1.5 + 1.5 = 3.0 fF
#   y2 = 1.5 * -0.6 + 1.5 * -1.05 = -2.475 fF ps
# C m1 summed downstream is -1.575 below R2 and -0.9 - 1.575 = -2.475 below R1:
#   m2(a) = -0.2 * -2.475 = 0.495 ps^2
#   m2(u1:A) = 0.495 - 0.3 * -1.575 = 0.9675 ps^2
#   y3 = 1.5 * 0.495 + 1.5 * 0.9675 = 2.19375 fF ps^2
# Pi model:
#   C2 = 2.475^2 / 2.19375 = 6.125625 / 2.19375 = 2.792308 fF
#   C1 = 3.0 - 2.792308 = 0.207692 fF
#   R = 2.19375^2 / 2.475^3 = 4.812539 / 15.160922 = 0.317431 kohm
# Elmore delay to u1 is -m1(u1:A) = 1.05 ps.
set segments [network {u1 u1:A} {{drv:Y a 0.2} {a u1:A 0.3}} {a 1.5 u1:A 1.0}]
set pins {u1 0.5}

test reduce-1.1 {the tree of two segments links each node to its parent} -body {
    lipole::reduce::orient $segments
} -result {drv:Y {{} 0.0} a {drv:Y 0.2} u1:A {a 0.3}}

test reduce-1.2 {the moments of two segments match the hand values} -body {
    within [lipole::reduce::moments $segments $pins] {3.0 -2.475 2.19375}
} -result {ok ok ok}

test reduce-1.3 {the pi model of two segments matches the hand values} -body {
    within [lipole::reduce::pi [lipole::reduce::moments $segments $pins]] {0.207692 0.317431 2.792308}
} -result {ok ok ok}

test reduce-1.4 {the Elmore delay of two segments matches the hand value} -body {
    set delays [lipole::reduce::elmore $segments $pins]
    list [dict keys $delays] [within [dict values $delays] 1.05]
} -result {u1 ok}

# Without the pin cap, 1.0 fF is left at u1:A:
#   y1 = 2.5 fF, Elmore delay 0.2 * 2.5 + 0.3 * 1.0 = 0.8 ps
test reduce-1.5 {the pin cap is optional} -body {
    list [within [lindex [lipole::reduce::moments $segments] 0] 2.5] \
        [within [dict values [lipole::reduce::elmore $segments]] 0.8]
} -result {ok ok}

test reduce-1.6 {the totals leave the pin cap out} -body {
    within [lipole::reduce::totals $segments] {0.5 2.5}
} -result {ok ok}

puts "reduce.test: picking the nearest and farthest receivers of two branches"

# Two branches from t:
#   drv:Y -- 0.1 kohm -- t (0.5 fF)
#   t -- 0.4 kohm -- u1:A (1.0 fF), t -- 0.2 kohm -- u2:A (1.0 fF)
# The trunk sees 2.5 fF, so 0.1 * 2.5 = 0.25 ps is common to both:
#   u1 0.25 + 0.4 * 1.0 = 0.65 ps, u2 0.25 + 0.2 * 1.0 = 0.45 ps
set trunk {{drv:Y t 0.1} {t u1:A 0.4} {t u2:A 0.2}}
set loads {t 0.5 u1:A 1.0 u2:A 1.0}
set branches [network {u1 u1:A u2 u2:A} $trunk $loads]
set swapped [network {u2 u2:A u1 u1:A} [lreverse $trunk] $loads]

# Give a pick with its delay to four places
proc picked {pick} {
    lassign $pick instance delay
    return [list $instance [format %.4f $delay]]
}

test reduce-2.1 {the branches have the hand delays} -body {
    dict map {instance delay} [lipole::reduce::elmore $branches] {format %.4f $delay}
} -result {u1 0.6500 u2 0.4500}

test reduce-2.2 {the nearest and farthest receivers are picked} -body {
    set delays [lipole::reduce::elmore $branches]
    list [picked [lipole::reduce::nearest $delays]] [picked [lipole::reduce::farthest $delays]]
} -result {{u2 0.4500} {u1 0.6500}}

test reduce-2.3 {the picks hold with the receivers and resistors swapped} -body {
    set delays [lipole::reduce::elmore $swapped]
    list [picked [lipole::reduce::nearest $delays]] [picked [lipole::reduce::farthest $delays]]
} -result {{u2 0.4500} {u1 0.6500}}

test reduce-2.4 {the tree lists every parent before its children in either order} -body {
    list [dict keys [lipole::reduce::orient $branches]] [dict keys [lipole::reduce::orient $swapped]]
} -result {{drv:Y t u1:A u2:A} {drv:Y t u2:A u1:A}}

# With 0.5 fF pins the trunk sees 3.5 fF, 0.35 ps common:
#   u1 0.35 + 0.4 * 1.5 = 0.95 ps, u2 0.35 + 0.2 * 1.5 = 0.65 ps
test reduce-2.5 {pin caps count downstream of every resistor} -body {
    dict map {instance delay} [lipole::reduce::elmore $branches {u1 0.5 u2 0.5}] {format %.4f $delay}
} -result {u1 0.9500 u2 0.6500}

# Equal branches of 0.3 kohm give both receivers 0.25 + 0.3 = 0.55 ps
test reduce-2.6 {a tie between branches keeps the first receiver} -body {
    set even {{drv:Y t 0.1} {t u1:A 0.3} {t u2:A 0.3}}
    lmap order {{u1 u1:A u2 u2:A} {u2 u2:A u1 u1:A}} {
        set delays [lipole::reduce::elmore [network $order $even $loads]]
        list [picked [lipole::reduce::nearest $delays]] [picked [lipole::reduce::farthest $delays]]
    }
} -result {{{u1 0.5500} {u1 0.5500}} {{u2 0.5500} {u2 0.5500}}}

test reduce-2.7 {a tie in a longer list keeps the first} -body {
    set delays {a 1.0 b 2.0 c 2.0 d 1.0}
    list [lipole::reduce::nearest $delays] [lipole::reduce::farthest $delays]
} -result {{a 1.0} {b 2.0}}

puts "reduce.test: comparing a line of 100 sections with the distributed line"

# Uniform line of 2.0 kohm and 20 fF in 100 sections
# Each section's capacitance is split between its two ends. With all of it
# at the far end, the ladder is (1 + 1/N)(1 + 1/2N) high in y2 and about
# 2.5% high in y3 at 100 sections, which the 1% check would not pass.
# Distributed line:
#   y2 = -R C^2 / 3 = -2.0 * 400 / 3 = -266.667 fF ps
#   y3 = 2 R^2 C^3 / 15 = 2 * 4.0 * 8000 / 15 = 4266.667 fF ps^2
proc uniform_line {sections kohm fF} {
    set resistance [expr {double($kohm) / $sections}]
    set capacitance [expr {double($fF) / $sections}]
    set resistors {}
    set caps {}
    for {set index 0} {$index <= $sections} {incr index} {
        set node [expr {$index ? "n$index" : "drv:Y"}]
        if {$index} { lappend resistors [list $previous $node $resistance] }
        set share [expr {$index == 0 || $index == $sections ? 0.5 : 1.0}]
        dict set caps $node [expr {$share * $capacitance}]
        set previous $node
    }
    return [network [list u1 $previous] $resistors $caps]
}
set line [uniform_line 100 2.0 20.0]

test reduce-3.1 {the line's moments approach the distributed line within 1%} -body {
    lassign [lipole::reduce::moments $line] y1 y2 y3
    lmap value [list $y1 $y2 $y3] goal {20.0 -266.667 4266.667} {
        expr {[helpers::relative $value $goal] < 0.01 ? "ok" : "$value, not $goal"}
    }
} -result {ok ok ok}

test reduce-3.2 {the line's totals are the whole wire} -body {
    within [lipole::reduce::totals $line] {2.0 20.0}
} -result {ok ok}

puts "reduce.test: checking the failures"

test reduce-4.1 {a loop fails} -body {
    lipole::reduce::orient [network {u1 b} {{drv:Y a 0.1} {a b 0.1} {b drv:Y 0.1}}]
} -returnCodes error -result {the resistors form a loop through node b}

test reduce-4.2 {two resistors in parallel fail as a loop} -body {
    lipole::reduce::moments [network {u1 u1:A} {{drv:Y u1:A 0.1} {u1:A drv:Y 0.2}}]
} -returnCodes error -result {the resistors form a loop through node u1:A}

test reduce-4.3 {a node that is not connected fails} -body {
    lipole::reduce::orient [network {u1 u1:A} {{drv:Y u1:A 0.1} {x y 0.1}}]
} -returnCodes error -result {node x is not connected to the driver node drv:Y}

test reduce-4.4 {a capacitance at a node off the tree fails} -body {
    lipole::reduce::elmore [network {u1 u1:A} {{drv:Y u1:A 0.1}} {u1:A 1.0 z 0.2}]
} -returnCodes error -result {node z is not connected to the driver node drv:Y}

test reduce-4.5 {a receiver node that no resistor reaches fails} -body {
    lipole::reduce::orient [network {u1 u1:A u2 u2:A} {{drv:Y u1:A 0.1}}]
} -returnCodes error -result {receiver u2 node u2:A is not reached from the driver node drv:Y}

test reduce-4.6 {a zero resistance fails} -body {
    lipole::reduce::orient [network {u1 u1:A} {{drv:Y a 0.1} {a u1:A 0}}]
} -returnCodes error -result {resistance 0 between a and u1:A is not positive}

test reduce-4.7 {a negative resistance fails} -body {
    lipole::reduce::moments [network {u1 u1:A} {{drv:Y u1:A -0.1}}]
} -returnCodes error -result {resistance -0.1 between drv:Y and u1:A is not positive}

test reduce-4.8 {a pin cap of an instance that is not a receiver fails} -body {
    lipole::reduce::moments $segments {u9 0.5}
} -returnCodes error -result {pin cap given for u9, which is not a receiver}

test reduce-4.9 {an empty dict fails for nearest and farthest} -body {
    list [catch {lipole::reduce::nearest {}} nearest] $nearest \
        [catch {lipole::reduce::farthest {}} farthest] $farthest
} -result {1 {no Elmore delays to pick from} 1 {no Elmore delays to pick from}}

test reduce-4.10 {a y2 of zero fails for pi} -body {
    lipole::reduce::pi {3.0 0.0 2.19375}
} -returnCodes error -result {y2 must be negative, not 0.0}

test reduce-4.11 {a positive y2 fails for pi} -body {
    lipole::reduce::pi {3.0 2.475 2.19375}
} -returnCodes error -result {y2 must be negative, not 2.475}

test reduce-4.12 {a y3 that is not positive fails for pi} -body {
    lipole::reduce::pi {3.0 -2.475 0.0}
} -returnCodes error -result {y3 must be positive, not 0.0}

helpers::finish
