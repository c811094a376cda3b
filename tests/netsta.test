# OpenSTA reading of every net

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require lipole
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
helpers::isolate netsta

# Build and read every net at tt
set paths [lipole::netflow::descriptions]
puts "netsta.test: building and reading [llength $paths] nets at tt in OpenSTA"
set results [lipole::netflow::run tt $paths]

test netsta-1.1 {every net of the sample was built and read} -body {
    expr {[dict size $results] == [llength $paths] && [llength $paths] >= 24}
} -result 1

# Each net must read with no error or warning line and give a wire delay at every sink
foreach name [dict keys $results] {
    test netsta-2.$name "OpenSTA reads $name at tt with no warning and times every sink" -body {
        set result [dict get $results $name]
        set missing [lmap instance [dict keys [dict get $result receivers]] {
            set sink $instance/[dict get $result receivers $instance pin]
            expr {[dict exists $result sta wires $sink] ? [continue] : $sink}
        }]
        list [dict get $result sta problems] $missing
    } -result {{} {}}
}

# Read one net at the other two corners
foreach corner {ss ff} {
    test netsta-3.$corner "OpenSTA reads invx1_m2_10 at $corner with no warning" -body {
        puts "netsta.test: reading invx1_m2_10 at $corner"
        set one [lipole::netflow::run $corner [lsearch -all -inline $paths *invx1_m2_10.tcl]]
        dict get $one invx1_m2_10 sta problems
    } -result {}
}

# The bound's own pieces are computed from the SPEF that OpenSTA read
test netsta-4.1 {the moments are those of the SPEF read back} -body {
    set result [dict get $results invx1_m2_10]
    set back [lipole::nets::read_spef [dict get $result spef]]
    expr {[lipole::reduce::moments $back [dict get $result pin_caps]] eq [dict get $result moments]}
} -result 1

helpers::finish
