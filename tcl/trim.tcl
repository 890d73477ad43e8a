# Temperature code, two-point trim and residual

source [file join [file dirname [info script]] figures.tcl]

namespace eval trim {
    # worst-case counting error once both trim points round against us
    variable count_error 3.6

}

# Code that the counters give for a window of 2^bits sum-ring periods
proc trim::code {sum_period ptat_period bits} {
    if {$sum_period <= 0 || $ptat_period <= 0} {
        error "ring periods must be positive: $sum_period $ptat_period"
    }
    return [expr {(2 ** $bits) * double($sum_period) / $ptat_period}]
}

# {temperature code} pairs from records holding temp_c, sum_ns and ptat_ns
proc trim::points {records bits} {
    set points {}
    set seen {}
    foreach record $records {
        set temperature [dict get $record temp_c]
        if {$temperature in $seen} {
            error "temperature $temperature appears twice"
        }
        lappend seen $temperature
        lappend points [list $temperature \
            [code [dict get $record sum_ns] [dict get $record ptat_ns] $bits]]
    }
    return $points
}

proc trim::at {points temperature} {
    foreach point $points {
        lassign $point t value
        if {abs($t - $temperature) < 1e-6} {
            return $value
        }
    }
    error "no point at $temperature C"
}

# Line through the two trim points, as {slope intercept} in codes per C
proc trim::line {points low high} {
    set code_low [at $points $low]
    set code_high [at $points $high]
    set slope [expr {($code_high - $code_low) / double($high - $low)}]
    if {$slope <= 0} {
        error "the code falls with temperature (slope $slope codes/C)"
    }
    return [list $slope [expr {$code_low - $slope * $low}]]
}

# Largest distance from a line, in C at the line's slope
proc trim::worst_error {points line} {
    lassign $line slope intercept
    set worst 0.0
    foreach point $points {
        lassign $point temperature value
        set error [expr {abs($value - ($intercept + $slope * $temperature)) / $slope}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# Residual after the trim at low and high, with the counting error added
proc trim::residual {points low high} {
    variable count_error
    set line [line $points $low $high]
    return [expr {[worst_error $points $line] + $count_error / [lindex $line 0]}]
}

# Peak-to-peak spread of a list of numbers
proc trim::spread {values} {
    if {[llength $values] < 2} {
        error "a spread needs at least two values, got [llength $values]"
    }
    set sorted [lsort -real $values]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

# Peak-to-peak spread in percent of the mean
proc trim::relative_spread {values what} {
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    if {$mean <= 0} {
        error "the $what is not positive: $mean"
    }
    return [expr {100.0 * [spread $values] / $mean}]
}

# Worst change in percent between the two halves of a ring's record
proc trim::drift {records} {
    set worst 0.0
    foreach record $records {
        set drift [dict get $record drift_pct]
        if {$drift < 0} {
            error "negative drift $drift % at [dict get $record temp_c] C"
        }
        if {$drift > $worst} {
            set worst $drift
        }
    }
    return $worst
}

# Supply bench: code shift in C, and the spreads of the core's I_P and of
# I_P/(I_P + I_V) in percent of their means. Records at 27 C carry the supply
# sweep, those at 25 and 105 C the slope.
proc trim::supply {records bits} {
    set slope_points {}
    set codes {}
    set currents {}
    set ratios {}
    foreach record $records {
        set temperature [dict get $record temp_c]
        set value [code [dict get $record sum_ns] [dict get $record ptat_ns] $bits]
        if {$temperature == 27} {
            lappend codes $value
            set ip [dict get $record ip_ua]
            set is [dict get $record is_ua]
            if {$ip <= 0 || $is <= 0} {
                error "the core current is not positive: I_P $ip uA, I_P + I_V $is uA"
            }
            lappend currents $ip
            lappend ratios [expr {double($ip) / $is}]
        } else {
            lappend slope_points [list $temperature $value]
        }
    }
    if {[llength $codes] < 5} {
        error "the supply sweep has [llength $codes] points at 27 C, not five"
    }
    set slope [lindex [line $slope_points 25 105] 0]
    return [list [expr {[spread $codes] / $slope}] \
        [relative_spread $currents "core current"] \
        [relative_spread $ratios "current ratio"]]
}
