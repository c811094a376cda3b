# Liberty writer

namespace eval lipole::liberty {
    variable thresholds {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
    }
    variable units {
        time_unit capacitive_load_unit voltage_unit current_unit
        leakage_power_unit pulling_resistance_unit
    }
    variable tables {cell_rise cell_fall rise_transition fall_transition}
    variable pin_attributes {direction function capacitance rise_capacitance fall_capacitance}
    variable lefs {}
}

# Kit header

proc lipole::liberty::header {cell corner} {
    return [read_header [lipole::kitlib::file_of $cell $corner]]
}

# Thresholds, units and the delay template's index of a Liberty file. Only
# the part ahead of the first cell group is read, so no table value is.
proc lipole::liberty::read_header {path} {
    variable thresholds
    variable units
    set text [lipole::kitlib::index $path header]
    set text [regsub -all {/\*.*?\*/} $text {}]

    # read the thresholds
    set found {}
    set missing {}
    foreach name $thresholds {
        if {![regexp -line "^\\s*$name\\s*:\\s*(\\S+?)\\s*;" $text -> value]} {
            lappend missing $name
        } elseif {![string is double -strict $value]} {
            error "$path: $name is '$value', not a number"
        } else {
            dict set found $name $value
        }
    }
    if {[llength $missing]} {
        error "$path: the header has no [join $missing {, }]"
    }

    # read the units
    set unit_values {}
    foreach name $units {
        if {$name eq "capacitive_load_unit"} {
            if {![regexp -line {^\s*capacitive_load_unit\s*\(\s*([^,\s]+)\s*,\s*(\w+)\s*\)\s*;} \
                    $text -> scale unit]} {
                error "$path: the header has no capacitive_load_unit"
            }
            dict set unit_values $name [list $scale $unit]
        } elseif {[regexp -line "^\\s*$name\\s*:\\s*\"?(\[^\";\]+?)\"?\\s*;" $text -> value]} {
            dict set unit_values $name $value
        } else {
            error "$path: the header has no $name"
        }
    }

    return [dict create file $path thresholds $found units $unit_values \
        template [delay_template $path $text]]
}

# First lu_table_template whose name begins with delay_template.
proc lipole::liberty::delay_template {path text} {
    if {![regexp {lu_table_template\s*\(\s*(delay_template\w*)\s*\)\s*\{([^\}]*)\}} \
            $text -> name body]} {
        error "$path: no lu_table_template named delay_template*"
    }
    set template [dict create name $name]
    foreach key {variable_1 variable_2} {
        if {![regexp -line "^\\s*$key\\s*:\\s*(\\w+)\\s*;" $body -> value]} {
            error "$path: template $name has no $key"
        }
        dict set template $key $value
    }
    foreach key {index_1 index_2} {
        if {![regexp "$key\\s*\\(\\s*\"(\[^\"\]*)\"\\s*\\)" $body -> list]} {
            error "$path: template $name has no $key"
        }
        set values {}
        foreach word [split $list ,] {
            set word [string trim $word]
            if {![string is double -strict $word]} {
                error "$path: template $name has '$word' in its $key"
            }
            lappend values $word
        }
        if {![llength $values]} { error "$path: template $name has an empty $key" }
        dict set template $key $values
    }
    return $template
}

# Area

proc lipole::liberty::lef_file {cell} {
    if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq {}} {
        error "FLOW_HOME is not set; it must name the flow folder that holds platforms/asap7/lef"
    }
    set flavour [lipole::kit::flavour $cell]
    set pattern [file join $::env(FLOW_HOME) platforms asap7 lef asap7sc7p5t_28_${flavour}_1x_*.lef]
    set paths [glob -nocomplain $pattern]
    if {[llength $paths] != 1} {
        error "cell $cell: [llength $paths] LEF files match $pattern"
    }
    return [lindex $paths 0]
}

# Cell area in um^2, the product of the macro's SIZE.
proc lipole::liberty::area {cell} {
    variable lefs
    set path [lef_file $cell]
    if {![dict exists $lefs $path]} { dict set lefs $path [lipole::read_file $path] }
    set text [dict get $lefs $path]
    set pattern "\\nMACRO\\s+$cell\\s*\\n(.*?)\\nEND\\s+$cell\\s*\\n"
    if {![regexp $pattern $text -> body]} {
        error "cell $cell: no MACRO $cell in $path"
    }
    if {![regexp {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body -> width height]
            || ![string is double -strict $width] || ![string is double -strict $height]} {
        error "cell $cell: MACRO $cell in $path has no SIZE w BY h"
    }
    return [format %.10g [expr {$width * $height}]]
}

# Function

# Liberty function of an output from a truth table: the shorter of the sum of
# products of its ones and the negated sum of products of its zeros.
proc lipole::liberty::function {topology truth output} {
    set inputs [lsort -dictionary [dict get $topology inputs]]
    set expected [expr {1 << [llength $inputs]}]
    if {[llength $truth] != $expected} {
        error "[dict get $topology cell]: the truth table has [llength $truth] vectors, not $expected"
    }
    set ones {}
    set zeros {}
    foreach entry $truth {
        lassign $entry vector levels
        if {![dict exists $levels $output]} {
            error "[dict get $topology cell]: the truth table has no output $output"
        }
        set bits [join [lmap input $inputs {dict get $vector $input}] {}]
        if {[dict get $levels $output]} { lappend ones $bits } else { lappend zeros $bits }
    }
    set direct [sum $inputs [cover $ones]]
    set negated [sum $inputs [cover $zeros]]
    if {$negated in {0 1}} {
        set negated [expr {!$negated}]
    } elseif {[regexp {^\w+$} $negated]} {
        set negated !$negated
    } else {
        set negated "!($negated)"
    }
    if {[string length $negated] < [string length $direct]} { return $negated }
    return $direct
}

# Prime implicants of a set of minterms (strings of 0 and 1), by merging
# terms that differ in one bit until none merge.
proc lipole::liberty::primes {minterms} {
    set current [lsort -unique $minterms]
    set primes {}
    while {[llength $current]} {
        set next {}
        set merged {}
        foreach first $current {
            foreach second $current {
                if {[string compare $first $second] >= 0} continue
                set differ {}
                for {set bit 0} {$bit < [string length $first]} {incr bit} {
                    if {[string index $first $bit] ne [string index $second $bit]} { lappend differ $bit }
                }
                if {[llength $differ] != 1} continue
                set bit [lindex $differ 0]
                if {"-" in [list [string index $first $bit] [string index $second $bit]]} continue
                lappend next [string replace $first $bit $bit -]
                lappend merged $first $second
            }
        }
        foreach term $current {
            if {$term ni $merged} { lappend primes $term }
        }
        set current [lsort -unique $next]
    }
    return $primes
}

proc lipole::liberty::covers {term minterm} {
    foreach mark [split $term {}] bit [split $minterm {}] {
        if {$mark ne "-" && $mark ne $bit} { return 0 }
    }
    return 1
}

# Cover of the minterms by prime implicants: each prime that alone covers a
# minterm, then the prime that covers most of what is left. Terms are kept
# as strings, never passed through expr, because expr reads a term such as
# -0 as a number.
proc lipole::liberty::cover {minterms} {
    set left [lsort -unique $minterms]
    set candidates [primes $left]
    set chosen {}
    while {[llength $left]} {
        set pick {}
        foreach minterm $left {
            set covering [covering $candidates $minterm]
            if {[llength $covering] == 1} {
                set pick [lindex $covering 0]
                break
            }
        }
        if {$pick eq {}} {
            set best -1
            foreach term $candidates {
                set count [llength [covered $term $left]]
                set literals [string length [string map {- {}} $term]]
                if {$count > $best || ($count == $best && $literals < $fewest)} {
                    set best $count
                    set fewest $literals
                    set pick $term
                }
            }
        }
        lappend chosen $pick
        set candidates [lsearch -all -inline -exact -not $candidates $pick]
        set covered [covered $pick $left]
        set left [lmap minterm $left {
            if {$minterm in $covered} continue
            set minterm
        }]
    }
    return $chosen
}

proc lipole::liberty::covering {terms minterm} {
    set result {}
    foreach term $terms {
        if {[covers $term $minterm]} { lappend result $term }
    }
    return $result
}

proc lipole::liberty::covered {term minterms} {
    set result {}
    foreach minterm $minterms {
        if {[covers $term $minterm]} { lappend result $minterm }
    }
    return $result
}

# Liberty text of a sum of products over the inputs.
proc lipole::liberty::sum {inputs terms} {
    if {![llength $terms]} { return 0 }

    # order the products by their first literals, the first input first
    set keyed [lmap term $terms {list [string map {1 a 0 b - c} $term] $term}]
    set terms [lmap pair [lsort -index 0 $keyed] {lindex $pair 1}]

    set products {}
    foreach term $terms {
        set literals {}
        foreach input $inputs mark [split $term {}] {
            switch -exact -- $mark {
                1 { lappend literals $input }
                0 { lappend literals !$input }
            }
        }
        if {![llength $literals]} { return 1 }
        set product [join $literals &]
        if {[llength $literals] > 1 && [llength $terms] > 1} { set product ($product) }
        lappend products $product
    }
    return [join $products |]
}

# SDF condition of a when such as B1&!A2.
proc lipole::liberty::sdf_cond {when} {
    if {[string trim $when] eq {}} { return {} }
    set terms {}
    foreach literal [split $when &] {
        if {![regexp {^\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*$} $literal -> negated pin]} {
            error "when '$when' is not a product of pins and negated pins"
        }
        lappend terms "$pin == 1'b[expr {$negated eq {} ? 1 : 0}]"
    }
    return [join $terms " && "]
}

# Leakage

# One instance for each input vector, each on a supply of its own. An input
# is tied to its own instance's supply or return, so its gate current stays
# in the instance's loop.
proc lipole::deck::leakage {target topology} {
    set cell [dict get $topology cell]
    set inputs [dict get $topology inputs]
    set supply [lipole::corner [dict get $target corner] supply]
    set lines {}
    set probes {}
    set index 0
    foreach vector [lipole::logic::vectors $inputs] {
        set nodes {}
        foreach port [dict get $topology ports] {
            switch -exact -- [string toupper $port] {
                VDD { lappend nodes supply$index }
                VSS { lappend nodes return$index }
                default {
                    if {$port in $inputs} {
                        lappend nodes [expr {[dict get $vector $port] ? "supply$index" : "return$index"}]
                    } else {
                        lappend nodes open${index}_[string tolower $port]
                    }
                }
            }
        }
        lappend lines "vsupply$index supply$index 0 $supply" "vreturn$index return$index 0 0" \
            "x$index [join $nodes] $cell"
        lappend probes i(vreturn$index)
        incr index
    }
    set map [concat [common_map $target $cell] \
        [list @INSTANCES@ [join $lines \n] @PROBES@ [join $probes]]]
    set text [string map $map [template leakage]]
    return [dict create name [safe leakage-$cell-[dict get $target corner]] \
        text $text outputs {leakage.txt 1}]
}

# Leakage power of every input vector: a list of {vector power}, in pW.
proc lipole::liberty::leakage {target topology} {
    set deck [lipole::deck::leakage $target $topology]
    set entry [lindex [lipole::run::batch [list $deck] [dict get $target runs]] 0]
    return [read_leakage [file join $entry leakage.txt] \
        [lipole::logic::vectors [dict get $topology inputs]] \
        [lipole::corner [dict get $target corner] supply]]
}

proc lipole::liberty::read_leakage {path vectors supply} {
    set rows [lipole::run::read_table $path]
    set row [lindex $rows 0]
    set expected [expr {1 + [llength $vectors]}]
    if {[llength $rows] != 1 || [llength $row] != $expected} {
        error "$path: expected one row of $expected values"
    }
    set result {}
    foreach vector $vectors current [lrange $row 1 end] {
        set power [expr {$supply * $current * 1e12}]
        if {$power <= 0.0} {
            error "$path: vector $vector draws no current ([lipole::fmt $current] A)"
        }
        lappend result [list $vector [lipole::fmt $power]]
    }
    return $result
}

# Leakage groups of a cell from its powers: the mean as cell_leakage_power
# and one {when value} for every vector.
proc lipole::liberty::leakage_groups {powers} {
    set total 0.0
    set groups {}
    foreach entry $powers {
        lassign $entry vector power
        set total [expr {$total + $power}]
        lappend groups [list [lipole::logic::when $vector] $power]
    }
    return [dict create cell_leakage_power [lipole::fmt [expr {$total / [llength $powers]}]] \
        leakage $groups]
}

# Writer

# Name of the delay template of a table's size.
proc lipole::liberty::template_name {index_1 index_2} {
    return lipole_delay_[llength $index_1]x[llength $index_2]
}

proc lipole::liberty::quoted_list {values} {
    return "(\"[join [lmap value $values {lipole::fmt $value}] {, }]\")"
}

proc lipole::liberty::write {path corner header cells generator} {
    variable thresholds
    set supply [lipole::fmt [lipole::corner $corner supply]]
    set temperature [lipole::fmt [lipole::corner $corner temp]]
    set template [dict get $header template]
    set units [dict get $header units]

    # open the library with the header's units, thresholds and template
    set lines [list "/* Generated by $generator */" "library (lipole_$corner) \{" \
        "  delay_model : table_lookup;"]
    foreach name {time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit} {
        lappend lines "  $name : \"[dict get $units $name]\";"
    }
    lappend lines "  capacitive_load_unit ([join [dict get $units capacitive_load_unit] {, }]);"
    foreach name $thresholds {
        lappend lines "  $name : [lipole::fmt [dict get $header thresholds $name]];"
    }
    lappend lines "  voltage_map (VDD, $supply);" "  voltage_map (VSS, 0);" \
        "  nom_process : 1;" "  nom_temperature : $temperature;" "  nom_voltage : $supply;" \
        "  operating_conditions (lipole_$corner) \{" "    process : 1;" \
        "    temperature : $temperature;" "    voltage : $supply;" "  \}" \
        "  default_operating_conditions : lipole_$corner;"

    # a template for the header's grid and one for each other table size,
    # whose tables give their own index
    set shapes [list [list [dict get $template index_1] [dict get $template index_2]]]
    set names [list [template_name {*}[lindex $shapes 0]]]
    foreach cell $cells {
        foreach arc [dict get $cell timing] {
            set name [template_name [dict get $arc index_1] [dict get $arc index_2]]
            if {$name ni $names} {
                lappend names $name
                lappend shapes [list [dict get $arc index_1] [dict get $arc index_2]]
            }
        }
    }
    foreach name $names shape $shapes {
        lappend lines "  lu_table_template ($name) \{" \
            "    variable_1 : [dict get $template variable_1];" \
            "    variable_2 : [dict get $template variable_2];" \
            "    index_1 [quoted_list [lindex $shape 0]];" \
            "    index_2 [quoted_list [lindex $shape 1]];" "  \}"
    }

    # add a group for each cell and close the library
    foreach cell $cells {
        lappend lines {*}[cell_group $header $cell]
    }
    lappend lines "\}" {}
    lipole::write_file $path [join $lines \n]
    return $path
}

proc lipole::liberty::cell_group {header cell} {
    variable tables
    variable pin_attributes
    set name [dict get $cell name]

    # write the area and leakage
    set lines [list "  cell ($name) \{" "    area : [lipole::fmt [dict get $cell area]];" \
        "    cell_leakage_power : [lipole::fmt [dict get $cell cell_leakage_power]];"]
    foreach entry [dict get $cell leakage] {
        lassign $entry when value
        lappend lines "    leakage_power () \{"
        if {$when ne {}} { lappend lines "      when : \"$when\";" }
        lappend lines "      value : [lipole::fmt $value];" "    \}"
    }

    # keep only the arcs whose four tables are all present
    set arcs {}
    foreach arc [dict get $cell timing] {
        set complete 1
        foreach table $tables {
            if {![dict exists $arc $table] || ![llength [dict get $arc $table]]} { set complete 0 }
        }
        if {$complete} { dict lappend arcs [dict get $arc output] $arc }
    }
    foreach output [dict keys $arcs] {
        if {![dict exists $cell pins $output]} {
            error "cell $name: a timing arc names output $output, which is not a pin"
        }
    }

    # write each pin, an output with its timing groups
    dict for {pin attributes} [dict get $cell pins] {
        lappend lines "    pin ($pin) \{"
        dict for {key value} $attributes {
            if {$key ni $pin_attributes} { error "cell $name pin $pin: unknown attribute $key" }
        }
        foreach key $pin_attributes {
            if {![dict exists $attributes $key]} continue
            set value [dict get $attributes $key]
            switch -exact -- $key {
                direction { lappend lines "      direction : $value;" }
                function { lappend lines "      function : \"$value\";" }
                default { lappend lines "      $key : [lipole::fmt $value];" }
            }
        }
        if {[dict exists $arcs $pin]} {
            foreach arc [dict get $arcs $pin] {
                lappend lines {*}[timing_group $header $name $arc]
            }
        }
        lappend lines "    \}"
    }
    lappend lines "  \}"
    return $lines
}

proc lipole::liberty::timing_group {header cell arc} {
    variable tables
    set when [expr {[dict exists $arc when] ? [dict get $arc when] : {}}]
    set condition [expr {[dict exists $arc sdf_cond] ? [dict get $arc sdf_cond] : {}}]
    if {$condition eq {}} { set condition [sdf_cond $when] }
    set lines [list "      timing () \{" "        related_pin : \"[dict get $arc related_pin]\";" \
        "        timing_sense : [dict get $arc timing_sense];"]
    if {$when ne {}} {
        lappend lines "        when : \"$when\";" "        sdf_cond : \"$condition\";"
    }
    set index_1 [dict get $arc index_1]
    set index_2 [dict get $arc index_2]
    set label "cell $cell [dict get $arc related_pin]->[dict get $arc output][expr {$when eq {} ? {} : "/$when"}]"
    foreach table $tables {
        set rows [dict get $arc $table]
        if {[llength $rows] != [llength $index_1]} {
            error "$label: $table has [llength $rows] rows, not [llength $index_1]"
        }
        lappend lines "        $table ([template_name $index_1 $index_2]) \{" \
            "          index_1 [quoted_list $index_1];" \
            "          index_2 [quoted_list $index_2];" \
            "          values ( \\"
        set count 0
        foreach row $rows {
            if {[llength $row] != [llength $index_2]} {
                error "$label: a row of $table has [llength $row] values, not [llength $index_2]"
            }
            set separator [expr {[incr count] < [llength $rows] ? ", \\" : " \\"}]
            lappend lines "            \"[join [lmap value $row {lipole::fmt $value}] {, }]\"$separator"
        }
        lappend lines "          );" "        \}"
    }
    lappend lines "      \}"
    return $lines
}
