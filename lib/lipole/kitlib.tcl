# Kit Liberty for OpenSTA

namespace eval lipole::kitlib {
    variable texts {}
    variable indices
    array set indices {}
}

proc lipole::kitlib::folder {} {
    if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq {}} {
        error "FLOW_HOME is not set; it must name the flow folder that holds platforms/asap7"
    }
    set folder [file join $::env(FLOW_HOME) platforms asap7 lib NLDM]
    if {![file isdirectory $folder]} { error "kit Liberty folder $folder is missing" }
    return $folder
}

# Text of a kit Liberty file, read once a process; gzip files are inflated.
proc lipole::kitlib::text {path} {
    variable texts
    if {[dict exists $texts $path]} { return [dict get $texts $path] }
    if {![file readable $path]} { error "cannot read $path" }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    if {[string match *.gz $path]} { set data [zlib gunzip $data] }
    set text [encoding convertfrom utf-8 $data]
    dict set texts $path $text
    return $text
}

# NLDM Liberty files that the platform's config.mk names, with the
# threshold flavour left as PLACEHOLDER, as the flow writes them.
proc lipole::kitlib::named {} {
    set path [file join [file dirname [file dirname [folder]]] config.mk]
    if {![file readable $path]} { error "cannot read the platform's $path" }
    set names {}
    foreach name [regexp -all -inline {asap7sc7p5t_\w+_PLACEHOLDERVT_\w+_nldm_\w+\.lib(?:\.gz)?} \
            [lipole::read_file $path]] {
        if {$name ni $names} { lappend names $name }
    }
    if {![llength $names]} { error "$path names no NLDM Liberty file" }
    return $names
}

# Kit Liberty file that holds a cell at a corner, among those the platform
# names; the folder also holds later versions of some files that the flow
# does not read.
proc lipole::kitlib::file_of {cell corner} {
    set flavour [lipole::kit::flavour $cell]
    set tag [string toupper $corner]
    set found {}
    foreach name [named] {
        set name [string map [list PLACEHOLDER $flavour] $name]
        if {![string match "*_${flavour}VT_${tag}_nldm_*" $name]} continue
        set path [file join [folder] $name]
        if {![file exists $path]} continue
        if {$cell in [index $path cells]} { lappend found $path }
    }
    if {[llength $found] != 1} {
        error "cell $cell at $corner: [llength $found] kit Liberty files hold it in [folder]"
    }
    return [lindex $found 0]
}

# Part of a kit Liberty file's index: the names of its cells (every name
# that follows "cell (") or its header (the text ahead of its first cell
# group). The index is kept in the run cache, by the file's path, size and
# time of change, because the largest files hold 22 MB of text, and a warm
# run of the main job would read each of them in every stage.
proc lipole::kitlib::index {path part} {
    variable indices
    if {![file readable $path]} { error "cannot read $path" }
    file stat $path status
    set stamp [list [file normalize $path] $status(size) $status(mtime)]
    if {![info exists indices($stamp)]} {
        set entry [file join [lipole::run::cache_dir] kitlib \
            [lindex [lipole::run::hash_texts [list [encoding convertto utf-8 $stamp]]] 0].tcl]
        set value {}
        if {[file readable $entry]} {
            set value [lipole::read_file $entry]
            if {[catch {dict get $value stamp} read] || $read ne $stamp
                    || ![dict exists $value cells] || ![dict exists $value header]} {
                set value {}
            }
        }
        if {$value eq {}} {
            set text [text $path]
            set cells {}
            foreach {match name} [regexp -all -inline {cell \(([^)]*)\)} $text] { lappend cells $name }
            set header $text
            if {[regexp -indices {\n\s*cell\s*\(} $text where]} {
                set header [string range $text 0 [lindex $where 0]]
            }
            set value [dict create stamp $stamp cells [lsort -unique $cells] header $header]
            lipole::write_file $entry $value
        }
        set indices($stamp) $value
    }
    return [dict get $indices($stamp) $part]
}

# The group that starts at a cell's header, to its closing brace.
proc lipole::kitlib::group {text cell} {
    set start [string first "cell ($cell)" $text]
    if {$start < 0} { error "no cell $cell in the Liberty text" }
    set open [string first "\{" $text $start]
    set depth 0
    set length [string length $text]
    set quoted 0
    for {set index $open} {$index < $length} {incr index} {
        set character [string index $text $index]
        if {$character eq "\""} { set quoted [expr {!$quoted}] }
        if {$quoted} continue
        if {$character eq "\{"} { incr depth }
        if {$character eq "\}"} {
            incr depth -1
            if {$depth == 0} { return [string range $text $start $index] }
        }
    }
    error "cell $cell: its group does not close"
}

# Folder of the run-time copies of kit Liberty files, outside the project
# (LIPOLE_KITLIB, or lipole-kitlib in the system's temporary folder), because
# no kit file is copied into the project.
proc lipole::kitlib::copies {} {
    if {[info exists ::env(LIPOLE_KITLIB)] && $::env(LIPOLE_KITLIB) ne {}} {
        return [file normalize $::env(LIPOLE_KITLIB)]
    }
    set temporary [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne {} ? $::env(TMPDIR) : "/tmp"}]
    return [file join $temporary lipole-kitlib]
}

# Copies of the kit Liberty files of a corner that hold only the given cells.
# Other cells of a file stay out, because the kit's FAx1 makes OpenSTA warn
# (1212) wherever its file is read.
proc lipole::kitlib::trimmed {cells corner} {
    set by_file {}
    foreach cell $cells { dict lappend by_file [file_of $cell $corner] $cell }
    set paths {}
    dict for {path members} $by_file {
        set text [text $path]
        set first [string first "  cell (" $text]
        if {$first < 0} { error "$path: no cell group" }
        set parts [list "/* Generated by lipole (lib/lipole/kitlib.tcl) from [file tail $path]: cells [join $members {, }] only */" \
            [string range $text 0 [expr {$first - 1}]]]
        foreach cell $members { lappend parts "  [group $text $cell]" }
        lappend parts "\}\n"
        set name [regsub {\.lib(\.gz)?$} [file tail $path] {}]
        set out [file join [copies] $corner [join [lsort $members] _] $name.lib]
        lipole::write_file $out [join $parts \n]
        lappend paths $out
    }
    return $paths
}
