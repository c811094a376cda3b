# Kit tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require lipole
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
helpers::isolate kit

test kit-1.1 {a missing kit names the missing netlist} -body {
    lipole::kit::netlist_file INVx1_ASAP7_75t_R nokit
} -returnCodes error -result "kit nokit: missing netlist [file join [lipole::pdk_root] nokit netlist asap7sc7p5t_28_R.sp]"

test kit-1.2 {a cell absent from the netlist names the cell and the file} -body {
    lipole::kit::prepare NOCELLx1_ASAP7_75t_R
} -returnCodes error -result "cell NOCELLx1_ASAP7_75t_R: not found in [lipole::kit::netlist_file NOCELLx1_ASAP7_75t_R]"

test kit-1.3 {a cell name without a flavour fails} -body {
    lipole::kit::netlist_file INVx1
} -returnCodes error -result {cell INVx1: the name gives no ASAP7 flavour (R, L or SL)}

# Prepare the inverter once
set inverter [lipole::kit::prepare INVx1_ASAP7_75t_R]
# Collect the device lines by their model names
set devices {}
foreach line [split [lipole::read_file [dict get $inverter netlist]] \n] {
    if {[regexp {^[MmNn]\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+[np]mos} $line]} { lappend devices $line }
}

test kit-2.1 {the netlist is written under the build folder} -body {
    string first $::env(LIPOLE_BUILD) [dict get $inverter netlist]
} -result 0

test kit-2.2 {device lines start with N and carry no width} -body {
    list [llength $devices] \
        [llength [lsearch -all -inline -not -regexp $devices {^N}]] \
        [llength [lsearch -all -inline -regexp $devices {(?i)\sW=}]]
} -result {2 0 0}

test kit-2.3 {the inverter has input A and output Y} -body {
    list [dict get $inverter inputs] [dict get $inverter outputs]
} -result {A Y}

test kit-2.4 {Y lies on the drains of both devices} -body {
    lsort [dict get $inverter terminals Y]
} -result {NM0.d NM1.d}

test kit-3.1 {NAND2x2 has inputs B and A and output Y} -body {
    set nand [lipole::kit::prepare NAND2x2_ASAP7_75t_L]
    list [dict get $nand inputs] [dict get $nand outputs]
} -result {{B A} Y}

helpers::finish
