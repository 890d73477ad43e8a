# Run-minutes of signoff's run folders

namespace eval runtime {}

# Every bench run leaves a folder holding cells.spice, which signoff writes
# first, just before it starts the simulator or the command. The run ends with
# the last write of its logs (run.log, post.log, command.log) or of anything a
# command bench wrote beside them. Nested run folders, which a planted fault's
# own signoff run makes, are counted on their own.
proc runtime::folders {root} {
    set found {}
    foreach folder [glob -nocomplain -type d -directory $root *] {
        if {[file exists [file join $folder cells.spice]]} {
            lappend found $folder
        }
        lappend found {*}[folders $folder]
    }
    return [lsort $found]
}

# Newest modification time under a folder, leaving out the run's start
# marker and nested run folders, or 0 for none
proc runtime::newest {folder} {
    set newest 0
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            if {![file exists [file join $path cells.spice]]} {
                set newest [expr {max($newest, [newest $path])}]
            }
        } elseif {[file tail $path] ne "cells.spice"} {
            set newest [expr {max($newest, [file mtime $path])}]
        }
    }
    return $newest
}

proc runtime::span {folder} {
    set start [file mtime [file join $folder cells.spice]]
    set end [newest $folder]
    if {$end == 0} {
        error "run folder $folder holds nothing but its netlist"
    }
    if {$end < $start} {
        error "run folder $folder ends before it starts"
    }
    return [expr {$end - $start}]
}

# {total_minutes {{group minutes runs} ...}} over every run folder under root,
# grouped by configuration and bench, largest group first
proc runtime::tally {root} {
    if {![file isdirectory $root]} {
        error "no signoff output at $root"
    }
    set folders [folders $root]
    if {![llength $folders]} {
        error "no run folder under $root"
    }
    set total 0
    set groups [dict create]
    foreach folder $folders {
        set seconds [span $folder]
        set total [expr {$total + $seconds}]
        set parts [file split [string range $folder [string length $root]+1 end]]
        set group "[lindex $parts 0]/[lindex $parts end-1]"
        dict update groups $group entry {
            if {![info exists entry]} {
                set entry {0 0}
            }
            lassign $entry sum count
            set entry [list [expr {$sum + $seconds}] [incr count]]
        }
    }
    set rows {}
    dict for {group entry} $groups {
        lassign $entry sum count
        lappend rows [list $group [expr {$sum / 60.0}] $count]
    }
    return [list [expr {$total / 60.0}] [lsort -real -decreasing -index 1 $rows]]
}
