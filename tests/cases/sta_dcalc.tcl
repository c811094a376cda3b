# Delay calculation under OpenSTA

set cases [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname $cases]] lib]
package require lipole

# Time the net of the environment's SPEF
foreach name {LIPOLE_SPEF LIPOLE_MODEL LIPOLE_RECEIVERS} {
    if {![info exists ::env($name)]} { error "sta_dcalc needs $name in the environment" }
}
puts [lipole::dcalc $::env(LIPOLE_SPEF) $::env(LIPOLE_MODEL) -slew 20 -receivers $::env(LIPOLE_RECEIVERS)]
puts "sta_dcalc: done"
