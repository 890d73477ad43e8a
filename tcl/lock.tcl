# Locking run: f_P/f_S at 1 C steps against the straight line through each
# step's neighbours

source [file join [file dirname [info script]] figures.tcl]

namespace eval lock {
    # deviation that locking would have to exceed, in percent of f_P/f_S
    variable bound 0.03
}

# {temperature ratio} of one run from its log. ngspice names the temperature
# of every analysis, and a run must hold one.
proc lock::step {log} {
    set found [figures::read $log]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set temperatures {}
    foreach {- value} [regexp -all -inline {Doing analysis at TEMP = (\S+)} $text] {
        set value [expr {double($value)}]
        if {$value ni $temperatures} {
            lappend temperatures $value
        }
    }
    if {[llength $temperatures] != 1} {
        error "$log ran at [llength $temperatures] temperatures, not one"
    }
    set ratio [figures::single $found ratio]
    if {$ratio <= 0} {
        error "$log gives f_P/f_S of $ratio"
    }
    return [list [lindex $temperatures 0] $ratio]
}

# Rows {temperature ratio deviation_pct} in order of temperature. The
# deviation is that from the straight line through the two neighbours, and
# the two end steps, which have one neighbour, get none.
proc lock::deviations {steps} {
    if {[llength $steps] < 3} {
        error "a locking run needs three steps or more, got [llength $steps]"
    }
    set steps [lsort -real -index 0 $steps]
    set rows {}
    for {set index 0} {$index < [llength $steps]} {incr index} {
        lassign [lindex $steps $index] temperature ratio
        if {$index > 0 && $temperature == [lindex $steps $index-1 0]} {
            error "two steps at $temperature C"
        }
        if {$index == 0 || $index == [llength $steps] - 1} {
            lappend rows [list $temperature $ratio {}]
            continue
        }
        lassign [lindex $steps $index-1] low_temperature low_ratio
        lassign [lindex $steps $index+1] high_temperature high_ratio
        set line [expr {$low_ratio + ($high_ratio - $low_ratio) \
            * ($temperature - $low_temperature) / ($high_temperature - $low_temperature)}]
        lappend rows [list $temperature $ratio [expr {100.0 * ($ratio - $line) / $line}]]
    }
    return $rows
}

# Largest deviation in magnitude, with its sign
proc lock::worst {rows} {
    set worst 0.0
    foreach row $rows {
        set deviation [lindex $row 2]
        if {$deviation ne "" && abs($deviation) > abs($worst)} {
            set worst $deviation
        }
    }
    return $worst
}

# Temperature where f_P/f_S crosses 1, by linear interpolation between
# steps, or an error if it never does
proc lock::crossing {rows} {
    for {set index 1} {$index < [llength $rows]} {incr index} {
        lassign [lindex $rows $index-1] low_temperature low_ratio
        lassign [lindex $rows $index] high_temperature high_ratio
        if {($low_ratio - 1.0) * ($high_ratio - 1.0) <= 0 && $low_ratio != $high_ratio} {
            return [expr {$low_temperature + (1.0 - $low_ratio) \
                * ($high_temperature - $low_temperature) / ($high_ratio - $low_ratio)}]
        }
    }
    error "f_P/f_S does not cross 1 between [lindex $rows 0 0] and [lindex $rows end 0] C"
}
