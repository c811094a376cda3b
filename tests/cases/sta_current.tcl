# Driver current under OpenSTA

set cases [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname [file dirname $cases]] lib]
package require lipole

# Load the inverter model
set model [lipole::driver load [file join $cases inverter.tcl]]
puts "sta_current: loaded [dict get $model cell] at [dict get $model corner]"
lassign [lipole::driver::network $model A->Y pulldown] tree devices
puts "sta_current: pull-down element [lipole::stack::name $tree]"

# Print the pull-down current at one point
puts "current [lipole::driver current $model A->Y pulldown 0.70 0.35]"
