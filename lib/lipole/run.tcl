# Runs and the cache

package require sha256

namespace eval lipole::run {
    variable memo {}
    variable nested {}
    variable version {}
    variable finished {}
    # A singular matrix or a failed homotopy step is not an error when a later
    # step converges; a run that does not converge at all prints an error or
    # stops short of its rows.
    variable error_pattern {(?i)(^|\s)error|aborted|timestep too small|no such vector|no convergence|cannot|can't}
}

proc lipole::run::jobs {} {
    if {[info exists ::env(LIPOLE_JOBS)] && $::env(LIPOLE_JOBS) ne {}} {
        set jobs $::env(LIPOLE_JOBS)
        if {![string is integer -strict $jobs] || $jobs < 1} {
            error "LIPOLE_JOBS must be a whole number of at least 1, not '$jobs'"
        }
        return $jobs
    }
    if {[catch {exec nproc} count] || ![string is integer -strict $count]} {
        return 1
    }
    return $count
}

proc lipole::run::spiceinit {} {
    return "set num_threads=1\nosdi [lipole::kit::osdi_file]\n"
}

proc lipole::run::cache_dir {} {
    if {[info exists ::env(LIPOLE_CACHE)] && $::env(LIPOLE_CACHE) ne {}} {
        return [file normalize $::env(LIPOLE_CACHE)]
    }
    return [lipole::build_dir cache]
}

# Hash a file by content with sha256sum, remembered in the process by path,
# size and time of change, because the pure-Tcl hash of a model card takes
# 0.3 s and every deck includes one. A file rewritten with the same size
# within the same second keeps its old hash until the process ends.
proc lipole::run::file_hash {path} {
    variable memo
    if {![file readable $path]} { error "cannot read $path" }
    set path [file normalize $path]
    file stat $path status
    set stamp [list $path $status(size) $status(mtime)]
    if {[dict exists $memo $stamp]} { return [dict get $memo $stamp] }
    if {[catch {exec sha256sum $path} line] || ![regexp {^([0-9a-f]{64})\s} $line -> hash]} {
        set hash [sha2::sha256 -hex -filename $path]
    }
    dict set memo $stamp $hash
    return $hash
}

proc lipole::run::ngspice_version {} {
    variable version
    if {$version ne {}} { return $version }
    if {[catch {exec ngspice -v 2>@1} text]} {
        if {![regexp {ngspice-\S+} $text]} {
            error "ngspice is not on PATH or does not start: $text"
        }
    }
    foreach line [split $text \n] {
        if {[regexp {ngspice-\S+} $line]} {
            set version [string trim $line " *"]
            return $version
        }
    }
    error "ngspice -v printed no version line"
}

# Replace every include path with the hash of that file, whose own includes
# are replaced the same way.
proc lipole::run::normalize {text {depth 0}} {
    if {$depth > 8} { error "includes nest deeper than 8 levels" }
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.(include|inc|lib)\s+"?([^"\s]+)"?(.*)$} $line -> keyword path rest]} {
            set line ".$keyword [include_hash $path $depth]$rest"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Hash of an included file: its content hash, or for a file that includes
# others, the hash of its text with those includes replaced.
proc lipole::run::include_hash {path depth} {
    variable nested
    if {![file readable $path]} { error "included file $path is missing" }
    set hash [file_hash $path]
    if {![dict exists $nested $hash]} {
        dict set nested $hash [regexp -nocase -line {^\s*\.(include|inc|lib)\s} [lipole::read_file $path]]
    }
    if {![dict get $nested $hash]} { return $hash }
    return [sha2::sha256 -hex [normalize [lipole::read_file $path] [expr {$depth + 1}]]]
}

proc lipole::run::key {text} {
    return [lindex [keys [list $text]] 0]
}

# Keys of many decks, hashed by one sha256sum call a few hundred at a time,
# because the pure-Tcl hash of a deck takes a few milliseconds and a warm
# run of the main job keys about two thousand.
proc lipole::run::keys {texts} {
    set tail [join [list [spiceinit] [file_hash [lipole::kit::osdi_file]] [ngspice_version]] \n---\n]
    return [hash_texts [lmap text $texts {string cat [normalize $text] \n---\n $tail}]]
}

# SHA-256 of each text, as sha2::sha256 gives it for a text of single-byte
# characters.
proc lipole::run::hash_texts {texts} {
    if {![llength $texts]} { return {} }
    set folder [lipole::build_dir hashes p[pid]]
    file delete -force $folder
    file mkdir $folder
    set hashes {}
    set index 0
    for {set first 0} {$first < [llength $texts]} {incr first 400} {
        set paths {}
        foreach text [lrange $texts $first [expr {$first + 399}]] {
            set path [file join $folder $index]
            set channel [open $path w]
            fconfigure $channel -translation binary
            puts -nonewline $channel $text
            close $channel
            lappend paths $path
            incr index
        }
        if {[catch {exec sha256sum {*}$paths} output]} {
            file delete -force $folder
            error "sha256sum failed: $output"
        }
        set lines [split [string trim $output] \n]
        if {[llength $lines] != [llength $paths]} {
            file delete -force $folder
            error "sha256sum gave [llength $lines] hashes for [llength $paths] files"
        }
        foreach line $lines path $paths {
            if {![regexp {^([0-9a-f]{64})\s+\*?(.*)$} $line -> hash named] || $named ne $path} {
                file delete -force $folder
                error "sha256sum printed a line that does not parse: $line"
            }
            lappend hashes $hash
        }
    }
    file delete -force $folder
    return $hashes
}

# Read a wrdata file as rows of numbers; header lines are skipped.
proc lipole::run::read_table {path} {
    set rows {}
    set width 0
    set number 0
    foreach line [split [lipole::read_file $path] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        if {![string is double -strict [lindex $words 0]] && ![regexp -nocase {nan|inf} [lindex $words 0]]} continue
        foreach word $words {
            if {![string is double -strict $word] || [regexp -nocase {nan|inf} $word]} {
                error "unparsed line $number of $path: $line"
            }
        }
        if {$width && [llength $words] != $width} {
            error "line $number of $path has [llength $words] columns, not $width"
        }
        set width [llength $words]
        lappend rows $words
    }
    return $rows
}

# Check a finished run: exit status, error lines in the log, every output
# present with the expected number of rows.
proc lipole::run::check {folder deck status} {
    variable error_pattern
    set name [dict get $deck name]
    set log [file join $folder run.log]
    if {![file readable $log]} {
        return "deck $name left no log $log"
    }

    # find the first error line of the log or the console
    set text [lipole::read_file $log]
    set console [file join $folder console.txt]
    if {[file readable $console]} { append text \n [lipole::read_file $console] }
    set first {}
    foreach line [split $text \n] {
        if {[regexp $error_pattern $line]} {
            set first [string trim $line]
            break
        }
    }
    if {$status ne {}} {
        return "ngspice failed on deck $name ($status): $first; log $log"
    }
    if {$first ne {}} {
        return "deck $name: error line in log $log: $first"
    }

    # check that every output holds its rows
    dict for {file rows} [dict get $deck outputs] {
        set path [file join $folder $file]
        if {![file readable $path]} {
            return "deck $name wrote no $file; log $log"
        }
        if {[catch {read_table $path} table]} {
            return "deck $name: $table; log $log"
        }
        if {[llength $table] != $rows} {
            return "deck $name: $file holds [llength $table] rows, not $rows; log $log"
        }
    }
    return {}
}

proc lipole::run::start {folder deck} {
    file delete -force $folder
    file mkdir $folder
    lipole::write_file [file join $folder .spiceinit] [spiceinit]
    lipole::write_file [file join $folder deck.sp] [dict get $deck text]
    # Run ngspice under a shell that reports its exit status, because ngspice
    # closes its own output early and the pipe would end before the run does.
    set here [pwd]
    cd $folder
    set channel [open [list | sh -c {ngspice -b deck.sp -o run.log 2>&1; echo "lipole-exit $?"}] r]
    cd $here
    fconfigure $channel -blocking 0
    return $channel
}

proc lipole::run::drain {channel worker} {
    variable finished
    variable console
    append console($worker) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status {}
    if {[catch {close $channel} message]} { set status $message }
    if {![regexp {lipole-exit (\d+)\s*$} $console($worker) -> code]} {
        set status "no exit status"
    } elseif {$code != 0} {
        set status "exit status $code"
    }
    lappend finished [list $worker $status]
}

# Keep a failed run's deck and log where the next run cannot overwrite them.
proc lipole::run::keep_failure {folder deck} {
    set target [lipole::build_dir failed [dict get $deck name]]
    file delete -force $target
    file mkdir [file dirname $target]
    file copy -force $folder $target
    return $target
}

proc lipole::run::store {folder deck key} {
    set entry [file join [cache_dir] $key]
    set temporary $entry.[pid].tmp
    file delete -force $temporary
    file mkdir $temporary
    foreach file [list deck.sp run.log console.txt {*}[dict keys [dict get $deck outputs]]] {
        file copy -force [file join $folder $file] $temporary
    }
    if {[file isdirectory $entry]} {
        file delete -force $temporary
    } else {
        file rename $temporary $entry
    }
    return $entry
}

# Run decks through the pool; each deck is a dict of name, text and outputs
# (file and expected rows). Returns the cache entry of each deck in order.
proc lipole::run::batch {decks {runs {}}} {
    variable finished
    variable console
    # a process of its own runs in folders of its own, since two lipole
    # processes that share a worker's folder read each other's results
    if {$runs eq {}} { set runs [lipole::build_dir runs p[pid]] }
    set entries {}
    set queue {}
    set index 0
    foreach deck $decks key [keys [lmap deck $decks {dict get $deck text}]] {
        set entry [file join [cache_dir] $key]
        if {[file isdirectory $entry]} {
            lappend entries $entry
        } else {
            lappend entries {}
            lappend queue [list $index $key $deck]
        }
        incr index
    }
    if {![llength $queue]} { return $entries }

    # hand decks to free workers until the queue is empty
    set workers [expr {min([jobs], [llength $queue])}]
    set free {}
    for {set worker 0} {$worker < $workers} {incr worker} { lappend free $worker }
    set busy {}
    set failures {}
    set finished {}
    while {[llength $queue] || [dict size $busy]} {
        while {[llength $free] && [llength $queue]} {
            set worker [lindex $free 0]
            set free [lrange $free 1 end]
            set job [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set folder [file join $runs w$worker]
            set channel [start $folder [lindex $job 2]]
            set console($worker) {}
            fileevent $channel readable [list lipole::run::drain $channel $worker]
            dict set busy $worker $job
        }
        if {![llength $finished]} { vwait lipole::run::finished }
        foreach done $finished {
            lassign $done worker status
            lassign [dict get $busy $worker] index key deck
            dict unset busy $worker
            lappend free $worker
            set folder [file join $runs w$worker]
            lipole::write_file [file join $folder console.txt] $console($worker)
            unset console($worker)
            set problem [check $folder $deck $status]
            if {$problem ne {}} {
                set kept [keep_failure $folder $deck]
                lappend failures [string map [list $folder $kept] $problem]
            } else {
                lset entries $index [store $folder $deck $key]
            }
        }
        set finished {}
    }
    if {$runs eq [lipole::build_dir runs p[pid]]} { file delete -force $runs }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return $entries
}

# Run decks in rounds: build is a command prefix that, given an item's
# index (0 to count - 1) and the round, gives its deck, which is expected to
# run twice as long at each round. The items whose runs fail are built and
# run again at the next round, at most rounds times after the first, while
# retry (a command prefix given the failed indices, if any) allows it, and
# the batch's error stops the rounds otherwise. Returns index -> {deck
# entry}.
proc lipole::run::rounds {count build rounds runs label {retry {}}} {
    set pending {}
    for {set index 0} {$index < $count} {incr index} { lappend pending $index }
    set done {}
    for {set round 0} {1} {incr round} {
        set decks [lmap index $pending {{*}$build $index $round}]
        if {![catch {batch $decks $runs} entries]} {
            foreach index $pending deck $decks entry $entries { dict set done $index [list $deck $entry] }
            return $done
        }
        set message $entries
        set failed {}
        foreach index $pending deck $decks {
            set entry [file join [cache_dir] [key [dict get $deck text]]]
            if {[file isdirectory $entry]} {
                dict set done $index [list $deck $entry]
            } else {
                lappend failed $index
            }
        }
        if {$round >= $rounds || ($retry ne {} && ![{*}$retry $failed])} { error $message }
        lipole::flow::log "[llength $failed] $label failed within their length; running them again twice as long"
        set pending $failed
    }
}

# Run commands (each a list of words) on the pool, as many at once as there
# are workers. A command that exits non-zero is an error that names it and
# gives its output.
proc lipole::run::commands {commands} {
    variable ended
    variable output
    set queue {}
    set index 0
    foreach command $commands { lappend queue [list $index $command]; incr index }
    set running 0
    set failures {}
    set ended {}
    while {[llength $queue] || $running} {
        while {$running < [jobs] && [llength $queue]} {
            lassign [lindex $queue 0] index command
            set queue [lrange $queue 1 end]
            set channel [open [list | {*}$command 2>@1] r]
            fconfigure $channel -blocking 0
            set output($index) {}
            fileevent $channel readable [list lipole::run::collect $channel $index]
            incr running
        }
        if {![llength $ended]} { vwait lipole::run::ended }
        foreach finish $ended {
            lassign $finish index status
            incr running -1
            if {$status ne {}} {
                lappend failures "[lindex $commands $index] failed ($status): [string trim $output($index)]"
            }
            unset output($index)
        }
        set ended {}
    }
    if {[llength $failures]} { error [join $failures \n] }
}

proc lipole::run::collect {channel index} {
    variable ended
    variable output
    append output($index) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status {}
    if {[catch {close $channel} message]} { set status $message }
    lappend ended [list $index $status]
}
