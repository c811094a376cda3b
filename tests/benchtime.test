# Tcl stage timing bench

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require lipole
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
helpers::isolate benchtime

# Output of a unit
test benchtime-1.1 {a unit's two lines are read} -body {
    lipole::bench::read_unit "seconds 0.25\nfigures {1.5 -2e-3 7}\n" unit
} -result {0.25 {1.5 -2e-3 7}}

test benchtime-1.2 {a garbled, short or foreign line fails} -body {
    list [catch {lipole::bench::read_unit "seconds 0.25\nfigures {1.5}\nwarning: slow" unit} one] $one \
        [catch {lipole::bench::read_unit "figures {1.5}" unit} two] $two \
        [catch {lipole::bench::read_unit "seconds 0.25" unit} three] $three \
        [catch {lipole::bench::read_unit "seconds 0.25\nfigures {1.5 x}" unit} four] $four \
        [catch {lipole::bench::read_unit "seconds -1\nfigures {1.5}" unit} five] $five \
        [catch {lipole::bench::read_unit "" unit} six] $six
} -result {1 {unit printed a line that does not parse: warning: slow} 1 {unit printed no seconds}\
    1 {unit printed no figures} 1 {unit printed a figure that is no number: x}\
    1 {unit printed a line that does not parse: seconds -1} 1 {unit printed no seconds}}

# Change of the figures between trees
test benchtime-2.1 {the largest change is found in either order, just under and just past the limit} -body {
    set limit $lipole::bench::figure_share
    set under [list 1.0 2.0 [expr {-4.0 * (1.0 + 0.9 * $limit)}]]
    set past [list 1.0 [expr {2.0 * (1.0 + 1.1 * $limit)}] -4.0]
    set base {1.0 2.0 -4.0}
    list [expr {[lipole::bench::figure_change $base $under] <= $limit}] \
        [expr {[lipole::bench::figure_change $under $base] <= $limit}] \
        [expr {[lipole::bench::figure_change $base $past] > $limit}] \
        [expr {[lipole::bench::figure_change $past $base] > $limit}] \
        [lipole::bench::figure_change {0.0 3.0} {0.0 3.0}]
} -result {1 1 1 1 0.0}

test benchtime-2.2 {figures of unequal count fail} -body {
    lipole::bench::figure_change {1.0 2.0} {1.0}
} -returnCodes error -result {the trees gave 2 and 1 figures}

# Units
test benchtime-3.1 {a unit runs on this tree and gives figures} -body {
    puts "benchtime.test: timing the unit of the driver and the whole tree"
    lassign [lipole::bench::time_unit [file join $lipole::root lib] tree 1] seconds figures
    list [expr {$seconds > 0.0}] [llength $figures]
} -result {1 6}

test benchtime-3.2 {a tree without a library, an unknown unit and missing inputs fail} -body {
    set empty [makeDirectory benchtime-empty]
    list [catch {lipole::bench::time_stages $empty 1 1} one] $one \
        [catch {lipole::bench::time_unit [file join $lipole::root lib] nounit 1} two] \
        [string match "*unknown unit 'nounit'*" $two] \
        [catch {lipole::bench::time_unit $empty tree 1} three]
} -result [list 1 "[file join [makeDirectory benchtime-empty]] holds no lipole library" 1 1 1]

test benchtime-3.3 {a missing input file fails naming it} -body {
    set script [file join $lipole::root bin lipole-time-unit]
    set cases [makeDirectory benchtime-cases]
    list [catch {exec [info nameofexecutable] $script [file join $lipole::root lib] $cases compose 1 2>@1} message] \
        [string match "*bench-time input [file join $cases compose.tcl] is missing*" $message]
} -result {1 1}

helpers::finish
