# Error histograms

namespace eval lipole::histogram {
    variable bar_length 40
    variable flavours {R L SL}
}

# Accept finite numbers only, because string is double also takes NaN and Inf
proc lipole::histogram::number {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {$value - $value}}]}]
}

proc lipole::histogram::read_errors {path} {
    set values {}
    set line_number 0
    foreach line [split [lipole::read_file $path] \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} continue
        if {[catch {llength $line} fields] || $fields != 5 || ![number [lindex $line end]]} {
            error "$path line $line_number: expected arc, network, supply, vd and percent, found '$line'"
        }
        lappend values [lindex $line end]
    }
    return $values
}

# Error values by flavour
proc lipole::histogram::by_flavour {cells corners} {
    variable flavours

    # read every cell at every corner
    set found {}
    foreach corner $corners {
        foreach cell $cells {
            set values [read_errors [lipole::flow::errors_path $corner $cell]]
            dict lappend found [lipole::kit::flavour $cell] {*}$values
        }
    }

    # keep the flavours in kit order
    set grouped {}
    foreach flavour $flavours {
        if {[dict exists $found $flavour]} { dict set grouped $flavour [dict get $found $flavour] }
    }
    return $grouped
}

# Split a decimal into an integer mantissa and a count of decimals
proc lipole::histogram::decimal {value} {
    if {![regexp {^\+?([0-9]*)(?:\.([0-9]*))?(?:[eE]([+-]?[0-9]+))?$} $value -> whole fraction exponent]
            || "$whole$fraction" eq {}} {
        error "'$value' is not a decimal number"
    }
    set mantissa [string trimleft $whole$fraction 0]
    if {$mantissa eq {}} { set mantissa 0 }
    if {$exponent eq {}} { set exponent 0 }
    set digits [expr {[string length $fraction] - [scan $exponent %d]}]
    if {$digits < 0} {
        return [list [expr {$mantissa * 10**(-$digits)}] 0]
    }
    return [list $mantissa $digits]
}

# Bin width in units of 10^-digits, the digits and the bin count below the limit
proc lipole::histogram::grid {width limit} {
    lassign [decimal $width] step width_digits
    lassign [decimal $limit] top limit_digits
    set digits [expr {max($width_digits, $limit_digits)}]
    set step [expr {$step * 10**($digits - $width_digits)}]
    set top [expr {$top * 10**($digits - $limit_digits)}]
    if {$step == 0} { error "bin width must be above zero" }
    if {$top == 0 || $top % $step != 0} {
        error "limit $limit is not a whole number of bins of $width"
    }
    return [list $step $digits [expr {$top / $step}]]
}

# Take the product in integers first, so that the edge is the double nearest
# the decimal edge (3 x 0.1 would otherwise give 0.30000000000000004).
proc lipole::histogram::edge {index step digits} {
    return [expr {double($index * $step) / 10**$digits}]
}

proc lipole::histogram::bins {values width limit} {
    lassign [grid $width $limit] step digits count
    set top [edge $count $step $digits]
    set counts [lrepeat [expr {$count + 1}] 0]
    foreach value $values {
        if {![number $value]} { error "'$value' is not a number" }
        if {$value < 0} { error "'$value' is negative" }

        # place the value, then move it by one where the division disagrees with the edges
        if {$value >= $top} {
            set index $count
        } else {
            set index [expr {min(int($value / [edge 1 $step $digits]), $count - 1)}]
            if {$value < [edge $index $step $digits]} {
                incr index -1
            } elseif {$value >= [edge [expr {$index + 1}] $step $digits]} {
                incr index
            }
        }
        lset counts $index [expr {[lindex $counts $index] + 1}]
    }
    return $counts
}

# Type 7 quantile
proc lipole::histogram::quantile {values q} {
    if {![llength $values]} { error "no values to take a quantile of" }
    if {![number $q] || $q < 0 || $q > 1} { error "quantile '$q' is not between 0 and 1" }
    foreach value $values {
        if {![number $value]} { error "'$value' is not a number" }
    }
    set sorted [lsort -real $values]
    set position [expr {([llength $sorted] - 1) * double($q)}]
    set low [expr {int(floor($position))}]
    set high [expr {min($low + 1, [llength $sorted] - 1)}]
    set below [lindex $sorted $low]
    set above [lindex $sorted $high]
    return [expr {$below + ($position - $low) * ($above - $below)}]
}

proc lipole::histogram::summary {flavour values} {
    return [format "Flavour %s: %d points, median %.2f%%, 95th percentile %.2f%% of Idsat" \
        $flavour [llength $values] [quantile $values 0.5] [quantile $values 0.95]]
}

# Lower and upper edge labels of every bin, the overflow bin's upper one empty
proc lipole::histogram::labels {width limit} {
    lassign [grid $width $limit] step digits count
    set places [expr {max(2, $digits)}]
    set labels {}
    for {set index 0} {$index <= $count} {incr index} {
        set lower [format %.*f $places [edge $index $step $digits]]
        set upper {}
        if {$index < $count} {
            set upper [format %.*f $places [edge [expr {$index + 1}] $step $digits]]
        }
        lappend labels [list $lower $upper]
    }
    return $labels
}

proc lipole::histogram::text {flavour values width limit} {
    variable bar_length
    set counts [bins $values $width $limit]
    set largest [tcl::mathfunc::max 1 {*}$counts]
    set lines [list "[summary $flavour $values]." "" \
        "| error (% of Idsat) | points | bar |" "| --- | ---: | --- |"]

    # keep one mark on every bin that holds a point, however small
    foreach count $counts pair [labels $width $limit] {
        lassign $pair lower upper
        set label [expr {$upper eq {} ? "$lower and above" : "$lower to $upper"}]
        set length [expr {$count ? max(1, round($bar_length * double($count) / $largest)) : 0}]
        lappend lines "| $label | $count | [string repeat # $length] |"
    }
    return [join $lines \n]\n
}

proc lipole::histogram::escape {text} {
    return [string map {& &amp; < &lt; > &gt; \" &quot;} $text]
}

# Round a tick step up to 1, 2 or 5 times a power of ten
proc lipole::histogram::tick_step {largest ticks} {
    set raw [expr {max(1.0, double($largest) / $ticks)}]
    set power [expr {10**int(floor(log10($raw)))}]
    foreach factor {1 2 5 10} {
        if {$factor * $power >= $raw} { return [expr {$factor * $power}] }
    }
}

proc lipole::histogram::svg {flavour values width limit run} {
    set counts [bins $values $width $limit]
    set labels [labels $width $limit]
    set bins [llength $counts]
    set statistics [format "%d points, median %.2f%%, 95th percentile %.2f%% of Idsat" \
        [llength $values] [quantile $values 0.5] [quantile $values 0.95]]
    set heading "Error of the $flavour flavour at every validation point"

    # lay out the plot area
    set figure_width 640
    set figure_height 390
    set left 64.0
    set right 624.0
    set top 60.0
    set bottom 300.0
    set slot [expr {($right - $left) / $bins}]

    # scale the counts
    set largest [tcl::mathfunc::max 1 {*}$counts]
    set step [tick_step $largest 5]
    set ceiling [expr {$step * int(ceil(double($largest) / $step))}]
    set scale [expr {($bottom - $top) / $ceiling}]

    # write the title
    set lines [list \
        "<!-- Generated by lipole report (lib/lipole/histogram.tcl); do not edit -->" \
        "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$figure_width\" height=\"$figure_height\" viewBox=\"0 0 $figure_width $figure_height\" font-family=\"sans-serif\">" \
        "<title>[escape "$heading, $statistics"]</title>" \
        "<rect x=\"0\" y=\"0\" width=\"$figure_width\" height=\"$figure_height\" fill=\"white\"/>" \
        "<text x=\"[expr {$figure_width / 2}]\" y=\"24\" font-size=\"15\" font-weight=\"bold\" text-anchor=\"middle\">[escape $heading]</text>" \
        "<text x=\"[expr {$figure_width / 2}]\" y=\"44\" font-size=\"12\" text-anchor=\"middle\">[escape $statistics]</text>"]

    # draw the grid lines and their counts
    for {set tick 0} {$tick <= $ceiling} {incr tick $step} {
        set y [format %.1f [expr {$bottom - $tick * $scale}]]
        lappend lines "<rect x=\"$left\" y=\"[format %.1f [expr {$y - 0.5}]]\" width=\"[expr {$right - $left}]\" height=\"1\" fill=\"#dddddd\"/>" \
            "<text x=\"[expr {$left - 6}]\" y=\"$y\" dy=\"4\" font-size=\"10\" text-anchor=\"end\">$tick</text>"
    }

    # draw the bars, the overflow bin in red
    for {set index 0} {$index < $bins} {incr index} {
        set count [lindex $counts $index]
        if {!$count} continue
        set x [format %.1f [expr {$left + $index * $slot + 1}]]
        set height [expr {$count * $scale}]
        set y [format %.1f [expr {$bottom - $height}]]
        set fill [expr {$index == $bins - 1 ? "#c0392b" : "#2e6da4"}]
        lappend lines "<rect x=\"$x\" y=\"$y\" width=\"[format %.1f [expr {$slot - 2}]]\" height=\"[format %.1f $height]\" fill=\"$fill\"/>" \
            "<text x=\"[format %.1f [expr {$left + ($index + 0.5) * $slot}]]\" y=\"[format %.1f [expr {$y - 3}]]\" font-size=\"9\" text-anchor=\"middle\">$count</text>"
    }

    # label about ten edges so that the labels never overlap
    set stride [expr {max(1, int(ceil(($bins - 1) / 10.0)))}]
    for {set index 0} {$index < $bins} {incr index $stride} {
        set x [format %.1f [expr {$left + $index * $slot}]]
        lappend lines "<line x1=\"$x\" y1=\"$bottom\" x2=\"$x\" y2=\"[expr {$bottom + 4}]\" stroke=\"black\"/>" \
            "<text x=\"$x\" y=\"[expr {$bottom + 16}]\" font-size=\"10\" text-anchor=\"middle\">[lindex $labels $index 0]</text>"
    }

    # draw the axes, their titles and the caption
    set middle [expr {($top + $bottom) / 2}]
    lappend lines \
        "<line x1=\"$left\" y1=\"$bottom\" x2=\"$right\" y2=\"$bottom\" stroke=\"black\"/>" \
        "<line x1=\"$left\" y1=\"$top\" x2=\"$left\" y2=\"$bottom\" stroke=\"black\"/>" \
        "<text x=\"[expr {($left + $right) / 2}]\" y=\"[expr {$bottom + 36}]\" font-size=\"12\" text-anchor=\"middle\">[escape "error (% of Idsat), the red bar holds [lindex $labels end 0] and above"]</text>" \
        "<text x=\"0\" y=\"0\" font-size=\"12\" text-anchor=\"middle\" transform=\"translate(22 $middle) rotate(-90)\">points</text>" \
        "<text x=\"8\" y=\"[expr {$figure_height - 12}]\" font-size=\"10\" fill=\"#555555\">[escape $run]</text>" \
        "</svg>"
    return [join $lines \n]\n
}
