# Code differences between two trim runs of one die, for the convergence run

source [file join [file dirname [info script]] trim.tcl]

namespace eval convergence {}

# {temperature percent} for every temperature of the base run, then the worst
# magnitude. Both runs must hold the same temperatures.
proc convergence::compare {base refined} {
    set rows {}
    set worst 0.0
    foreach point $base {
        lassign $point temperature code
        set other [trim::at $refined $temperature]
        set difference [expr {100.0 * ($other - $code) / $code}]
        lappend rows [list $temperature $difference]
        if {abs($difference) > $worst} {
            set worst [expr {abs($difference)}]
        }
    }
    if {[llength $base] != [llength $refined]} {
        error "the runs hold [llength $base] and [llength $refined] temperatures"
    }
    return [list $rows $worst]
}

proc convergence::points {log} {
    set found [figures::read $log]
    return [trim::points [figures::records $found {temp_c sum_ns ptat_ns}] 12]
}
