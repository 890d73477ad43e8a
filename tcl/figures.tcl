# Figures printed by ngspice as "name = value"

namespace eval figures {}

# Every "name = value" line in order, as a dict of lists. ngspice puts the plot
# in front of the name (tran1.sum_ns, const.temp_c) when a print mixes plots,
# and that prefix is dropped. A value that is not
# a number is an error, because ngspice prints "failed" for a measure that
# found nothing and later arithmetic must never run on it.
proc figures::parse {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(?:[A-Za-z]+\d*\.)?([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "figure $name is not a number: $value"
        }
        dict lappend found $name $value
    }
    return $found
}

proc figures::read {path} {
    if {![file readable $path]} {
        error "no log at $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return [parse $text]
}

# Records made of the named figures, printed together once per point
proc figures::records {found names} {
    set count -1
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no figure $name in the log"
        }
        set length [llength [dict get $found $name]]
        if {$count < 0} {
            set count $length
        } elseif {$length != $count} {
            error "figure $name was printed $length times, not $count"
        }
    }
    set records {}
    for {set index 0} {$index < $count} {incr index} {
        set record [dict create]
        foreach name $names {
            dict set record $name [lindex [dict get $found $name] $index]
        }
        lappend records $record
    }
    return $records
}

# The one value of a figure
proc figures::single {found name} {
    if {![dict exists $found $name]} {
        error "no figure $name in the log"
    }
    set values [dict get $found $name]
    if {[llength $values] != 1} {
        error "figure $name was printed [llength $values] times"
    }
    return [lindex $values 0]
}
