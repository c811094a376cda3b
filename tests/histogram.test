# Error histogram tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require lipole
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
helpers::isolate histogram

testConstraint python3 [expr {[auto_execok python3] ne {}}]

# The edge values fill each of the first four bins once and the overflow bin twice.
set edges {0 0.25 0.5 0.75 5.0 7.5}
set edge_counts [concat {1 1 1 1} [lrepeat 16 0] 2]

test histogram-1.1 {values on bin edges fall in the bin above} -body {
    lipole::histogram::bins $edges 0.25 5.0
} -result $edge_counts

test histogram-1.2 {the reversed list gives the same counts} -body {
    lipole::histogram::bins [lreverse $edges] 0.25 5.0
} -result $edge_counts

test histogram-1.3 {a value just below an edge stays in the bin below} -body {
    lrange [lipole::histogram::bins {0.7499999999999999 4.999999} 0.25 5.0] 2 end
} -result [concat 1 [lrepeat 16 0] 1 0]

# 0.3 / 0.1 is 2.9999999999999996 in floating point.
test histogram-1.4 {a decimal edge that is not a binary fraction is kept} -body {
    lipole::histogram::bins {0.3 0.29999} 0.1 1
} -result {0 0 1 1 0 0 0 0 0 0 0}

test histogram-1.5 {a negative value fails} -body {
    lipole::histogram::bins {0.5 -0.25} 0.25 5.0
} -returnCodes error -result {'-0.25' is negative}

test histogram-1.6 {a value that is not a number fails} -body {
    lipole::histogram::bins {0.5 high} 0.25 5.0
} -returnCodes error -result {'high' is not a number}

test histogram-1.7 {NaN fails} -body {
    lipole::histogram::bins {NaN} 0.25 5.0
} -returnCodes error -result {'NaN' is not a number}

test histogram-1.8 {a limit that is not a whole number of bins fails} -body {
    lipole::histogram::bins {0.5} 0.25 4.9
} -returnCodes error -result {limit 4.9 is not a whole number of bins of 0.25}

# Quantiles
test histogram-2.1 {the median of an odd list is its middle value} -body {
    lipole::histogram::quantile {3 1 2 5 4} 0.5
} -result 3.0

test histogram-2.2 {the median of an even list lies between the middle values} -body {
    lipole::histogram::quantile {4 1 3 2} 0.5
} -result 2.5

test histogram-2.3 {the 95th percentile interpolates between order statistics} -body {
    set values {0.0 1.0 2.0 3.0 4.0 5.0 6.0 7.0 8.0 9.0 10.0}
    list [lipole::histogram::quantile $values 0.95] \
        [lipole::histogram::quantile [lreverse $values] 0.95]
} -result {9.5 9.5}

test histogram-2.4 {the ends give the least and the greatest value} -body {
    list [lipole::histogram::quantile {2.5 0.5 1.5} 0] [lipole::histogram::quantile {2.5 0.5 1.5} 1]
} -result {0.5 2.5}

test histogram-2.5 {an empty list fails} -body {
    lipole::histogram::quantile {} 0.5
} -returnCodes error -result {no values to take a quantile of}

test histogram-2.6 {a quantile above one fails} -body {
    lipole::histogram::quantile {1 2} 95
} -returnCodes error -result {quantile '95' is not between 0 and 1}

# Error lists
test histogram-3.1 {an error list gives the last field of every row} -body {
    lipole::histogram::read_errors [file join $helpers::cases errors_good.txt]
} -result {0.1250 0.7500 100.0000}

test histogram-3.2 {a garbled row names the file and the line} -body {
    lipole::histogram::read_errors [file join $helpers::cases errors_garbled.txt]
} -returnCodes error -match glob -result "*errors_garbled.txt line 4: expected arc, network, supply, vd and percent, found 'A->Y/B pullup 0.45 0.0045 0.75O0'"

test histogram-3.3 {a missing file fails} -body {
    lipole::histogram::read_errors [file join $helpers::cases errors_missing.txt]
} -returnCodes error -result "cannot read [file join $helpers::cases errors_missing.txt]"

test histogram-3.4 {error lists are grouped by flavour over the corners} -body {
    foreach corner {tt ss} {
        file mkdir [file dirname [lipole::flow::errors_path $corner INVx1_ASAP7_75t_R]]
        file copy -force [file join $helpers::cases errors_good.txt] \
            [lipole::flow::errors_path $corner INVx1_ASAP7_75t_R]
        file copy -force [file join $helpers::cases errors_good.txt] \
            [lipole::flow::errors_path $corner NAND2x2_ASAP7_75t_L]
    }
    set grouped [lipole::histogram::by_flavour {NAND2x2_ASAP7_75t_L INVx1_ASAP7_75t_R} {tt ss}]
    list [dict keys $grouped] [llength [dict get $grouped R]] [llength [dict get $grouped L]]
} -result {{R L} 6 6}

# Markdown table
set table [lipole::histogram::text R {0.1 0.2 0.3 6.0 100} 0.25 5.0]

test histogram-4.1 {the summary line gives the count, the median and the 95th percentile} -body {
    lindex [split $table \n] 0
} -result {Flavour R: 5 points, median 0.30%, 95th percentile 81.20% of Idsat.}

test histogram-4.2 {the table has a row for every bin and the overflow row last} -body {
    set lines [split $table \n]
    list [llength [lsearch -all $lines {| [0-9]*}]] \
        [lindex $lines 4] [lindex [lsearch -all -inline $lines {| [0-9]*}] end]
} -result {21 {| 0.00 to 0.25 | 2 | ######################################## |} {| 5.00 and above | 2 | ######################################## |}}

test histogram-4.3 {a smaller bin gets a shorter bar} -body {
    lindex [split $table \n] 5
} -result {| 0.25 to 0.50 | 1 | #################### |}

# Figure
set figure [makeFile {} histogram.svg]
set run "tclsh bin/lipole drivers; tclsh bin/lipole report at commit 0000000 & <test>"
lipole::write_file $figure [lipole::histogram::svg SL {0.1 0.3 0.75 1.2 6.0 100} 0.25 5.0 $run]

test histogram-5.1 {the figure begins with the generated-by comment} -body {
    string match {<!-- Generated by lipole report (lib/lipole/histogram.tcl)*-->} \
        [lindex [split [lipole::read_file $figure] \n] 0]
} -result 1

test histogram-5.2 {the figure parses as XML} -constraints python3 -body {
    exec python3 -c "import xml.dom.minidom,sys; xml.dom.minidom.parse(sys.argv\[1\])" $figure
} -result {}

test histogram-5.3 {the figure holds no script and no outside reference} -body {
    regexp -nocase {<script|href|<image|<foreignObject} [lipole::read_file $figure]
} -result 0

test histogram-5.4 {the caption holds the escaped run string} -body {
    string match "*>[string map {& &amp; < &lt; > &gt;} $run]</text>*" [lipole::read_file $figure]
} -result 1

helpers::finish
