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
# Each file also notes that it reached its own cleanup, because a file that
# stops on an error outside a test is only counted by tcltest's exit status.
set failed 0
set finished {}
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed [expr {max($::failed, $numTests(Failed))}]
    lappend ::finished [file tail [info script]]
}

# Note the name of every test that fails
set failures {}
set ran {}
rename ::tcltest::test ::tcltest::RunListedTest
proc ::tcltest::test {name args} {
    variable numTests
    set before $numTests(Failed)
    uplevel 1 [list ::tcltest::RunListedTest $name {*}$args]
    lappend ::ran $name
    if {$numTests(Failed) > $before} { lappend ::failures $name }
}

# Read the tests that signoff/pending lists as misses
proc listed_misses {path} {
    set misses {}
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^lipole-test:(\S+)\s+(.*)$} $line -> name reason]} { dict set misses $name $reason }
    }
    close $channel
    return $misses
}
# kept in a namespace of its own, since every test file runs at the global level
namespace eval ::all {}
set ::all::misses [listed_misses [file join [file dirname $tests] signoff pending]]

# Run every file and report the total
set start [clock milliseconds]
set status [::tcltest::runAllTests]
set files [lmap file [lsort [::tcltest::GetMatchingFiles]] {file tail $file}]
set stopped [lmap file $files {expr {$file in $finished ? [continue] : $file}}]
if {[llength $stopped]} { puts "all.tcl: stopped early: [join $stopped {, }]" }

# Judge failures against the listed misses
# A listed miss still fails in its own file; it does not fail the run, but a
# listed test that passes or does not run does, so the list stays true.
set unlisted [lmap name $failures {expr {[dict exists $::all::misses $name] ? [continue] : $name}}]
set problems {}
dict for {name reason} $::all::misses {
    if {$name ni $ran} {
        lappend problems "$name is listed as a miss in signoff/pending but did not run"
    } elseif {$name ni $failures} {
        lappend problems "$name is listed as a miss in signoff/pending but passes"
    } else {
        puts "all.tcl: listed miss $name: $reason"
    }
}
foreach problem $problems { puts "all.tcl: $problem" }
puts "all.tcl: [llength $failures] failed ([llength $unlisted] not listed as misses),\
    [llength $stopped] of [llength $files] files stopped early,\
    [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
file delete -force $scratch
set bad [expr {[llength $unlisted] || [llength $problems] || [llength $stopped] || $failed > [llength $failures]}]
exit [expr {$bad || ($status eq "1" && [llength $failures] == 0) ? 1 : 0}]
