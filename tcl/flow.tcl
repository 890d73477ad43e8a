# Figures of the routed sequencer from the flow's logs and the timing runs

source [file join [file dirname [info script]] figures.tcl]

namespace eval flow {
    # OpenSTA reports a missing path as a slack of 1e30
    variable no_path 1e20
}

# Value that "make print-NAME" printed as "NAME: value"
proc flow::make_variable {text name} {
    set values {}
    foreach line [split $text \n] {
        if {[string first "$name: " $line] == 0} {
            lappend values [string trim [string range $line [string length "$name: "] end]]
        }
    }
    if {[llength $values] != 1 || [lindex $values 0] eq ""} {
        error "make printed no single value of $name"
    }
    return [lindex $values 0]
}

# The one figure "name = number" of a timing log
proc flow::figure {text name} {
    variable no_path
    set value [figures::single [figures::parse $text] $name]
    if {[string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "$name is '$value', not a number"
    }
    if {abs($value) >= $no_path} {
        error "$name is $value, so no path was timed"
    }
    return [expr {double($value)}]
}

# Smallest slack over the corners, with the corner that set it. Logs is a
# dict of corner name and log text.
proc flow::worst_slack {logs name} {
    if {![dict size $logs]} {
        error "no timing log"
    }
    set worst {}
    dict for {corner text} $logs {
        if {[catch {flow::figure $text $name} value]} {
            error "$corner corner: $value"
        }
        if {$worst eq "" || $value < [lindex $worst 0]} {
            set worst [list $value $corner]
        }
    }
    return $worst
}

# DRC count left by the detailed router. The log's last count and the
# entries of its report must both be there, and the larger is taken.
proc flow::drc_count {log report} {
    set counts [regexp -all -inline {DRT-0199\]\s+Number of violations = (\d+)\.} $log]
    if {![llength $counts]} {
        error "the routing log holds no violation count"
    }
    set logged [lindex $counts end]

    set entries 0
    set other 0
    foreach line [split $report \n] {
        if {[regexp {^\s*violation type:} $line]} {
            incr entries
        } elseif {[string trim $line] ne "" && ![regexp {^\s*(srcs:|bbox = |congestion information:)} $line]} {
            incr other
        }
    }
    if {$other > 0 || ([string trim $report] ne "" && $entries == 0)} {
        error "the DRC report has lines that are not violation entries"
    }
    return [expr {max($logged, $entries)}]
}

# Nets plus pins that the last antenna check found
proc flow::antenna_count {log} {
    set nets [regexp -all -inline {ANT-0002\]\s+Found (\d+) net violations\.} $log]
    set pins [regexp -all -inline {ANT-0001\]\s+Found (\d+) pin violations\.} $log]
    if {![llength $nets] || ![llength $pins]} {
        error "the routing log holds no antenna check"
    }
    return [expr {[lindex $nets end] + [lindex $pins end]}]
}
