# Test runner

package require tcltest

set tests [file dirname [file normalize [info script]]]

# Make a scratch folder for every file's build and cache
close [file tempfile scratch lipole-tests]
file delete $scratch
file mkdir $scratch

# Run the files in this interpreter so that failures can be counted here
::tcltest::configure -testdir $tests -tmpdir $scratch -singleproc 1 \
    -verbose {body pass skip error}
if {[llength $argv]} { ::tcltest::configure {*}$argv }

# Count failures, which tcltest keeps until the final summary
set failed 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed [expr {max($::failed, $numTests(Failed))}]
}

# Run every file and report the total
set start [clock milliseconds]
set status [::tcltest::runAllTests]
puts "all.tcl: $failed failed, [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
file delete -force $scratch
exit [expr {$failed > 0 || $status eq "1" ? 1 : 0}]
