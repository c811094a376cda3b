# OpenSTA tests

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require lipole
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
helpers::isolate sta

# Start OpenSTA from a scratch folder so that the script must find its own files
test sta-1.1 {OpenSTA and tclsh give the same driver current} -setup {
    set here [pwd]
    cd [makeDirectory sta-work]
} -body {
    set output [exec sta -no_init -exit [file join $helpers::cases sta_current.tcl] 2>@1]
    if {![regexp -line {^current (\S+)$} $output -> in_sta]} { error "no current in: $output" }
    set model [lipole::driver::load [file join $helpers::cases inverter.tcl]]
    set in_tclsh [lipole::driver::current $model A->Y pulldown 0.70 0.35]
    expr {[helpers::relative $in_sta $in_tclsh] < 1e-12}
} -cleanup {
    cd $here
} -result 1

helpers::finish
