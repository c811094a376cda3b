# Results of Tcl jobs, filed by the hash of their inputs and code

namespace eval lipole::jobs {
    # Source files of the code that each kind of job runs, from the root.
    # Every proc a job calls and every namespace variable it reads must be
    # defined in one of them; jobs.test traces a job of each kind to hold
    # the lists to that.
    variable common {bin/lipole lib/lipole/lipole.tcl}
    variable sources {
        fit-device {lib/lipole/flow.tcl lib/lipole/fit.tcl lib/lipole/model.tcl lib/lipole/proof.tcl
            lib/lipole/run.tcl}
        prove-arc {lib/lipole/flow.tcl lib/lipole/model.tcl lib/lipole/proof.tcl lib/lipole/stack.tcl
            lib/lipole/fit.tcl lib/lipole/deck.tcl lib/lipole/run.tcl}
        timing-arc {lib/lipole/libflow.tcl lib/lipole/timing.tcl lib/lipole/stack.tcl lib/lipole/model.tcl
            lib/lipole/electrical.tcl lib/lipole/flow.tcl}
        delay-net {lib/lipole/dcalcflow.tcl lib/lipole/dcalc.tcl lib/lipole/coupled.tcl lib/lipole/libflow.tcl lib/lipole/timing.tcl
            lib/lipole/stack.tcl lib/lipole/model.tcl lib/lipole/electrical.tcl lib/lipole/reduce.tcl
            lib/lipole/flow.tcl}
    }

    # jobs run in this process, each a dict of name, kind, args, out, key
    # and computed (0 when its result was found)
    variable history {}
}

# Source files of a kind of job.
proc lipole::jobs::sources {kind} {
    variable common
    variable sources
    if {![dict exists $sources $kind]} {
        error "unknown kind of job '$kind' (known: [join [dict keys $sources] {, }])"
    }
    return [concat $common [dict get $sources $kind]]
}

# Folder of the filed results, inside the run cache.
proc lipole::jobs::folder {} {
    return [file join [lipole::run::cache_dir] jobs]
}

# Key of one job: the SHA-256 of its kind, the content hash of each of its
# source files and each of its arguments. A run folder of the cache is
# taken by its name, which is its deck's own key; a file is taken by its
# text, in which every path of a file or run folder is replaced the same
# way, so that the key does not depend on where the project or the cache
# lies; any other argument is taken as it is.
proc lipole::jobs::key {kind arguments} {
    return [lindex [keys [list [list $kind $arguments]]] 0]
}

# Keys of many jobs, each given as {kind arguments}, hashed together by a
# few sha256sum calls.
proc lipole::jobs::keys {jobs} {
    set cache [file normalize [lipole::run::cache_dir]]

    # read every file argument and find the files that it names
    set texts {}
    set named {}
    foreach job $jobs {
        lassign $job kind arguments
        sources $kind
        foreach argument $arguments {
            lassign [classify $argument $cache] class path
            if {$class ne "file" || [dict exists $texts $path]} continue
            set text [lipole::read_file $path]
            set tokens {}
            foreach {match token} [regexp -all -inline {(?:^|[\s\{])(/[^\s\{\}]+)} $text] {
                if {$token ni $tokens && [file exists $token]} { lappend tokens $token }
            }
            dict set texts $path [list $text $tokens]
            foreach token $tokens {
                lassign [classify $token $cache] class inner
                if {$class eq "file"} { dict set named $inner {} }
            }
        }
    }

    # hash the named files, then each file argument's text with its paths replaced
    set named_hashes {}
    set paths [dict keys $named]
    foreach path $paths hash [lipole::run::hash_texts [lmap path $paths {binary_text $path}]] {
        dict set named_hashes $path $hash
    }
    set paths {}
    set replaced {}
    dict for {path entry} $texts {
        lassign $entry text tokens
        set map {}
        foreach token $tokens {
            lassign [classify $token $cache] class value
            dict set map $token [expr {$class eq "file" ? "<file [dict get $named_hashes $value]>" : "<$class $value>"}]
        }
        set pairs {}
        foreach token [lsort -command [list apply {{a b} {expr {[string length $b] - [string length $a]}}}] \
                [dict keys $map]] {
            lappend pairs $token [dict get $map $token]
        }
        lappend paths $path
        lappend replaced [encoding convertto utf-8 [string map $pairs $text]]
    }
    set text_hashes {}
    foreach path $paths hash [lipole::run::hash_texts $replaced] {
        dict set text_hashes $path $hash
    }

    # hash each job's parts
    set parts_of_jobs {}
    foreach job $jobs {
        lassign $job kind arguments
        set parts [list "kind $kind"]
        foreach source [sources $kind] {
            set path [file join $lipole::root $source]
            if {![file readable $path]} { error "source file $path of $kind jobs is missing" }
            lappend parts "source $source [lipole::run::file_hash $path]"
        }
        foreach argument $arguments {
            lassign [classify $argument $cache] class value
            if {$class eq "file"} { set value [dict get $text_hashes $value] }
            lappend parts "argument $class $value"
        }
        lappend parts_of_jobs [encoding convertto utf-8 [join $parts \n]]
    }
    return [lipole::run::hash_texts $parts_of_jobs]
}

# Class of a job's argument or of a path that a job file names: {run NAME}
# for a run folder or a file inside one, {file PATH} for any other file,
# {value VALUE} for anything else.
proc lipole::jobs::classify {value cache} {
    if {![string match /* $value] || ![file exists $value]} { return [list value $value] }
    set path [file normalize $value]
    if {[string match $cache/* $path]} { return [list run [string range $path [string length $cache/] end]] }
    if {[file isdirectory $path]} { error "job input $path is a folder outside the run cache" }
    return [list file $path]
}

# Bytes of a file as a text of single-byte characters.
proc lipole::jobs::binary_text {path} {
    set channel [open $path r]
    fconfigure $channel -translation binary
    set data [read $channel]
    close $channel
    return $data
}

# Filed result of a key as {ok text} or {0 reason}. A result is written
# with its kind, key, length and CRC-32, and anything that does not match
# them is torn or garbled.
proc lipole::jobs::read_entry {path kind key} {
    if {[catch {binary_text $path} data]} {
        return [list 0 "it cannot be read: $data"]
    }
    set first [string first \n $data]
    set second [expr {$first < 0 ? -1 : [string first \n $data [expr {$first + 1}]]}]
    if {$second < 0} { return [list 0 "it has no header"] }
    set title [string range $data 0 [expr {$first - 1}]]
    set sums [string range $data [expr {$first + 1}] [expr {$second - 1}]]
    set body [string range $data [expr {$second + 1}] end]
    if {$title ne "lipole job $kind $key"} { return [list 0 "its title is not that of $kind job $key"] }
    if {![regexp {^bytes (\d+) crc32 (\d+)$} $sums -> bytes crc]} { return [list 0 "its sizes do not parse"] }
    if {[string length $body] != $bytes} {
        return [list 0 "it holds [string length $body] bytes of result, not $bytes"]
    }
    if {[zlib crc32 $body] != $crc} { return [list 0 "its CRC-32 does not match"] }
    return [list 1 [encoding convertfrom utf-8 $body]]
}

# File a result under a temporary name and rename it into place, so that a
# reader never takes a part-written one.
proc lipole::jobs::write_entry {path kind key text} {
    set body [encoding convertto utf-8 $text]
    file mkdir [file dirname $path]
    set temporary $path.[pid].tmp
    set channel [open $temporary w]
    fconfigure $channel -translation binary
    puts -nonewline $channel "lipole job $kind $key\nbytes [string length $body] crc32 [zlib crc32 $body]\n"
    puts -nonewline $channel $body
    close $channel
    file rename -force $temporary $path
}

# Run jobs, each a dict of name, kind, args and out, on the worker pool,
# and take the result of every job whose key is filed. A job writes its
# result to out, whence it is filed. Returns {computed N found N}.
proc lipole::jobs::run {jobs} {
    variable history
    set commands {}
    set pending {}
    set found 0
    set keys [keys [lmap job $jobs {list [dict get $job kind] [dict get $job args]}]]
    foreach job $jobs key $keys {
        set kind [dict get $job kind]
        set out [dict get $job out]
        set path [file join [folder] $key]
        set computed 1
        if {[file exists $path]} {
            lassign [read_entry $path $kind $key] ok text
            if {$ok} {
                lipole::write_file $out $text
                incr found
                set computed 0
            } else {
                lipole::flow::log "job [dict get $job name]: its filed result $path is torn or garbled\
                    ($text); computing it again"
                file delete $path
            }
        }
        lappend history [dict merge $job [dict create key $key computed $computed]]
        if {!$computed} continue
        file delete $out
        lappend commands [list [info nameofexecutable] [file join $lipole::root bin lipole] \
            $kind {*}[dict get $job args] $out]
        lappend pending [list $path $kind $key $out]
    }
    lipole::run::commands $commands
    foreach item $pending {
        lassign $item path kind key out
        write_entry $path $kind $key [lipole::read_file $out]
    }
    return [dict create computed [llength $commands] found $found]
}
