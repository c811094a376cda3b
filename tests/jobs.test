# Filed job results

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require lipole
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
helpers::isolate jobs

set work [makeDirectory jobs-work]
set time_cases [file join $helpers::cases time]

# Put the device fit's inputs in the cache as run folders
set cache [lipole::run::cache_dir]
foreach {name from} {supply-run device/supply threshold-run device/threshold} {
    file mkdir [file join $cache $name]
    foreach path [glob -directory [file join $time_cases $from] *] {
        file copy -force $path [file join $cache $name]
    }
}
set fit_args [list tt pulldown [file join $cache supply-run] [file join $cache threshold-run]]

# Copy the project's code to another root, for edits of its sources
proc copy_root {name} {
    set root [makeDirectory $name]
    foreach folder {bin lib} {
        file copy -force [file join $lipole::root $folder] $root
    }
    return $root
}

# Key of a kind of job under another root
proc key_at {root kind arguments} {
    set saved $lipole::root
    set lipole::root $root
    set code [catch {lipole::jobs::key $kind $arguments} result]
    set lipole::root $saved
    return -code $code $result
}

# Add one byte to the end of a file
proc touch_byte {path} {
    set channel [open $path a]
    puts -nonewline $channel " "
    close $channel
}

# Keys
test jobs-1.1 {a key does not depend on where the project or the job file lies} -body {
    set job [file join $work one job.txt]
    set other [file join $work two other.txt]
    lipole::write_file $job "corner tt run [file join $cache supply-run]\n"
    lipole::write_file $other "corner tt run [file join $cache supply-run]\n"
    set root [copy_root jobs-root-same]
    list [expr {[lipole::jobs::key prove-arc [list $job]] eq [lipole::jobs::key prove-arc [list $other]]}] \
        [expr {[lipole::jobs::key fit-device $fit_args] eq [key_at $root fit-device $fit_args]}]
} -result {1 1}

test jobs-1.2 {one byte more in an input file changes the key, and the same text again does not} -body {
    set job [file join $work three job.txt]
    lipole::write_file $job "corner tt states {}\n"
    set before [lipole::jobs::key timing-arc [list $job]]
    touch_byte $job
    set after [lipole::jobs::key timing-arc [list $job]]
    lipole::write_file $job "corner tt states {}\n"
    set again [lipole::jobs::key timing-arc [list $job]]
    list [expr {$before ne $after}] [expr {$before eq $again}]
} -result {1 1}

test jobs-1.3 {one byte more in a file that a job file names changes the key} -body {
    set named [file join $work four fit.txt]
    lipole::write_file $named "parameters {vt 0.25}\n"
    set job [file join $work four job.txt]
    lipole::write_file $job "devices {A:Y-VSS $named}\n"
    set before [lipole::jobs::key prove-arc [list $job]]
    touch_byte $named
    expr {$before ne [lipole::jobs::key prove-arc [list $job]]}
} -result 1

test jobs-1.4 {another run folder changes the key} -body {
    file mkdir [file join $cache other-run]
    expr {[lipole::jobs::key fit-device $fit_args]
        ne [lipole::jobs::key fit-device [lreplace $fit_args 3 3 [file join $cache other-run]]]}
} -result 1

test jobs-1.5 {one byte more in a source file changes the keys of the jobs that run it, and only theirs} -body {
    set root [copy_root jobs-root-edited]
    set kinds {fit-device prove-arc timing-arc delay-net}
    set job [file join $work five job.txt]
    lipole::write_file $job "corner tt\n"
    set before {}
    foreach kind $kinds { dict set before $kind [key_at $root $kind [list $job]] }
    set changed {}
    foreach source {lib/lipole/fit.tcl lib/lipole/dcalc.tcl lib/lipole/timing.tcl} {
        touch_byte [file join $root $source]
        set moved {}
        foreach kind $kinds {
            set key [key_at $root $kind [list $job]]
            if {$key ne [dict get $before $kind]} { lappend moved $kind }
            dict set before $kind $key
        }
        lappend changed $source $moved
    }
    set changed
} -result {lib/lipole/fit.tcl {fit-device prove-arc} lib/lipole/dcalc.tcl delay-net lib/lipole/timing.tcl {timing-arc delay-net}}

test jobs-1.6 {an unknown kind of job and a folder outside the cache fail} -body {
    list [catch {lipole::jobs::key nokind {}} one] $one \
        [catch {lipole::jobs::key fit-device [list tt pulldown $work]} two] $two
} -result [list 1 "unknown kind of job 'nokind' (known: fit-device, prove-arc, timing-arc, delay-net)" \
    1 "job input $work is a folder outside the run cache"]

# Filed results
test jobs-2.1 {a filed result reads back, and a torn, garbled or mislabelled one does not} -body {
    set path [file join $work entries entry]
    lipole::jobs::write_entry $path fit-device abc "parameters {vt 0.25}\n"
    set good [lipole::jobs::read_entry $path fit-device abc]
    set data [lipole::read_file $path]
    lipole::write_file $path [string range $data 0 end-3]
    set torn [lipole::jobs::read_entry $path fit-device abc]
    lipole::write_file $path [string map {0.25 0.26} $data]
    set garbled [lipole::jobs::read_entry $path fit-device abc]
    lipole::write_file $path $data
    set other [lipole::jobs::read_entry $path fit-device abd]
    lipole::write_file $path [string map {"bytes " "bytes x"} $data]
    set sizes [lipole::jobs::read_entry $path fit-device abc]
    lipole::write_file $path "lipole job fit-device abc"
    set header [lipole::jobs::read_entry $path fit-device abc]
    list $good $torn $garbled $other $sizes $header \
        [lipole::jobs::read_entry [file join $work entries none] fit-device abc]
} -match glob -result [list {1 {parameters {vt 0.25}
}} {0 {it holds 18 bytes of result, not 21}} {0 {its CRC-32 does not match}} \
    {0 {its title is not that of fit-device job abd}} {0 {its sizes do not parse}} {0 {it has no header}} \
    {0 {it cannot be read: *}}]

set fit_job [dict create name "fit-device of the test" kind fit-device args $fit_args \
    out [file join $work fits fit.txt]]

test jobs-2.2 {a job is computed once, then its filed result is taken} -body {
    set first [lipole::jobs::run [list $fit_job]]
    set text [lipole::read_file [dict get $fit_job out]]
    file delete [dict get $fit_job out]
    set second [lipole::jobs::run [list $fit_job]]
    list $first $second [expr {[lipole::read_file [dict get $fit_job out]] eq $text}]
} -result {{computed 1 found 0} {computed 0 found 1} 1}

set fit_entry [file join [lipole::jobs::folder] [lipole::jobs::key fit-device $fit_args]]

test jobs-2.3 {a garbled filed result is reported naming the job and computed again} -body {
    set path $fit_entry
    set text [lipole::read_file $path]
    lipole::write_file $path [string map {parameters parameterz} $text]
    set counts [lipole::jobs::run [list $fit_job]]
    list $counts [expr {[lipole::read_file $path] eq $text}]
} -errorOutput "lipole: job fit-device of the test: its filed result $fit_entry is torn or garbled\
    (its CRC-32 does not match); computing it again\n" -result {{computed 1 found 0} 1}

test jobs-2.4 {a result written under its temporary name and not renamed is never taken} -body {
    set key [lipole::jobs::key fit-device $fit_args]
    set path [file join [lipole::jobs::folder] $key]
    file rename $path $path.99999.tmp
    lipole::jobs::run [list $fit_job]
} -result {computed 1 found 0}

test jobs-2.5 {a job that fails files nothing} -body {
    set bad [dict create name "fit of a missing run" kind fit-device \
        args [list tt pulldown [file join $cache supply-run] [file join $cache other-run]] \
        out [file join $work fits bad.txt]]
    set key [lipole::jobs::key fit-device [dict get $bad args]]
    list [catch {lipole::jobs::run [list $bad]}] [file exists [file join [lipole::jobs::folder] $key]]
} -result {1 0}

# Whole stages
set cells {INVx1_ASAP7_75t_R BUFx8_ASAP7_75t_SL}
puts "jobs.test: fitting [join $cells {, }] at tt"
set lipole::jobs::history {}
lipole::flow::drivers $cells tt
set drivers_jobs $lipole::jobs::history

test jobs-3.1 {a warm rerun of the drivers takes every job's filed result} -body {
    set lipole::jobs::history {}
    lipole::flow::drivers $cells tt
    set computed [lmap job $lipole::jobs::history {expr {[dict get $job computed] ? [dict get $job name] : [continue]}}]
    list [llength $lipole::jobs::history] [llength $drivers_jobs] $computed
} -result [list [llength $drivers_jobs] [llength $drivers_jobs] {}]

test jobs-3.2 {a warm rerun after one cell's netlist is touched recomputes that cell's jobs alone} -body {
    rename ::lipole::kit::prepare ::lipole::kit::prepare_of_kit
    proc ::lipole::kit::prepare {cell args} {
        set topology [::lipole::kit::prepare_of_kit $cell {*}$args]
        if {$cell eq "INVx1_ASAP7_75t_R"} {
            set channel [open [dict get $topology netlist] a]
            puts $channel "* touched by jobs.test"
            close $channel
        }
        return $topology
    }
    set lipole::jobs::history {}
    set code [catch {lipole::flow::drivers $::cells tt} message]
    rename ::lipole::kit::prepare {}
    rename ::lipole::kit::prepare_of_kit ::lipole::kit::prepare
    if {$code} { error $message }
    set computed [lmap job $lipole::jobs::history {expr {[dict get $job computed] ? [dict get $job name] : [continue]}}]
    set inverter [lmap job $drivers_jobs {
        expr {[string match "* INVx1_ASAP7_75t_R *" [dict get $job name]] ? [dict get $job name] : [continue]}
    }]
    list [expr {[llength $inverter] > 0}] [expr {[llength $inverter] < [llength $drivers_jobs]}] \
        [expr {[lsort $computed] eq [lsort $inverter]}]
} -result {1 1 1}

# Map every proc and namespace variable of the project to its source file
proc definitions {} {
    set procs {}
    set variables {}
    foreach source [concat bin/lipole [lmap path [glob -directory [file join $lipole::root lib lipole] *.tcl] {
            string range $path [string length $lipole::root/] end}]] {
        set namespace {}
        foreach line [split [lipole::read_file [file join $lipole::root $source]] \n] {
            if {[regexp {^proc\s+(\S+)} $line -> name]} {
                dict set procs ::[string trimleft $name :] $source
            } elseif {[regexp {^namespace eval\s+(\S+)\s+\{} $line -> name]} {
                set namespace ::[string trimleft $name :]
            } elseif {$namespace ne {} && [regexp {^\s+variable\s+(\w+)} $line -> name]} {
                dict lappend variables ${namespace}::$name $source
            } elseif {[string match "\}*" $line]} {
                set namespace {}
            }
        }
    }
    return [list $procs $variables]
}

# Run a script with every proc and namespace variable traced once, and
# return the source files whose code it ran or read
proc traced_sources {script} {
    lassign [definitions] procs variables
    set ::traced {}
    dict for {name source} $procs {
        if {[info commands $name] eq {}} continue
        trace add execution $name enter [list traced_once $name $source]
    }
    dict for {name sources} $variables {
        if {![info exists $name]} continue
        trace add variable $name read [list traced_variable $name $sources]
    }
    set ::opened {}
    trace add execution open enter traced_open
    set ::tracing 1
    set code [catch {uplevel #0 $script} message]
    set ::tracing 0
    trace remove execution open enter traced_open
    dict for {name source} $procs {
        if {[info commands $name] eq {}} continue
        foreach entry [trace info execution $name] { trace remove execution $name {*}$entry }
    }
    dict for {name sources} $variables {
        if {![info exists $name]} continue
        foreach entry [trace info variable $name] { trace remove variable $name {*}$entry }
    }
    if {$code} { error $message }
    return [lsort -unique $::traced]
}

proc traced_once {name source args} {
    if {!$::tracing} return
    lappend ::traced $source
    foreach entry [trace info execution $name] { trace remove execution $name {*}$entry }
}

proc traced_open {command args} {
    if {!$::tracing} return
    set mode [expr {[llength $command] > 2 ? [lindex $command 2] : "r"}]
    if {$mode eq "r"} { lappend ::opened [file normalize [lindex $command 1]] }
}

# Files read by a job that neither its arguments nor its job file name
proc unnamed_reads {arguments} {
    set named {}
    foreach argument $arguments {
        if {![string match /* $argument] || ![file exists $argument]} continue
        lappend named [file normalize $argument]
        if {[file isfile $argument]} {
            foreach {match token} [regexp -all -inline {(?:^|[\s\{])(/[^\s\{\}]+)} [lipole::read_file $argument]] {
                lappend named [file normalize $token]
            }
        }
    }
    set unnamed {}
    foreach path [lsort -unique $::opened] {
        set found 0
        foreach name $named {
            if {$path eq $name || [string match $name/* $path]} { set found 1; break }
        }
        if {!$found} { lappend unnamed $path }
    }
    return $unnamed
}

proc traced_variable {name sources args} {
    if {!$::tracing} return
    lappend ::traced {*}$sources
    foreach entry [trace info variable $name] { trace remove variable $name {*}$entry }
}

# Jobs of each kind, for the traces
puts "jobs.test: writing the Liberty of INVx1_ASAP7_75t_R at tt and timing invx1_m2_10"
set lipole::jobs::history {}
lipole::libflow::liberty tt INVx1_ASAP7_75t_R
lipole::dcalcflow::delays tt 0 invx1_m2_10 0
set all_jobs [concat $drivers_jobs $lipole::jobs::history]

foreach kind {fit-device prove-arc timing-arc delay-net} number {1 2 3 4} {
    test jobs-4.$number "the sources of $kind jobs hold every proc and namespace variable that one runs, and it reads only files that its arguments name" -body {
        set job {}
        foreach candidate $all_jobs {
            if {[dict get $candidate kind] eq $kind} { set job $candidate; break }
        }
        if {$job eq {}} { error "no $kind job ran" }
        set out [file join $work traced $kind.txt]
        file mkdir [file dirname $out]
        set script [switch -- $kind {
            fit-device { list lipole::flow::fit_device {*}[dict get $job args] $out }
            prove-arc { list lipole::flow::prove_arc {*}[dict get $job args] $out }
            timing-arc { list lipole::libflow::timing_arc {*}[dict get $job args] $out }
            delay-net { list lipole::dcalcflow::net_job {*}[dict get $job args] $out }
        }]
        set used [traced_sources $script]
        set missing [lmap source $used {
            expr {$source in [lipole::jobs::sources $kind] ? [continue] : $source}
        }]
        puts "jobs.test: $kind used [join $used { }]"
        list $missing [unnamed_reads [dict get $job args]] [expr {[llength $::opened] > 0}]
    } -result {{} {} 1}
}

helpers::finish
