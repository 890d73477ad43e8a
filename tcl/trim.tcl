# Temperature code, two-point trim and residual

source [file join [file dirname [info script]] figures.tcl]

namespace eval trim {
    # worst-case counting error once both trim points round against us, in
    # counts of the 13-bit code at W = 12
    variable count_error 3.6

    # the bench's temperature lists: five at a corner, four for a mismatch
    # sample, and the nine-point check of the five
    variable five {-40 25 65 105 125}
    variable sample {-40 25 105 125}
    variable nine {-40 -20 0 25 45 65 85 105 125}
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

# A run must hold one of the bench's temperature lists, in order: the
# sample list for a mismatch sample, the five or nine otherwise
proc trim::check_temperatures {points {mismatch 0}} {
    variable five
    variable sample
    variable nine
    set lists [expr {$mismatch ? [list $sample] : [list $five $nine]}]
    set temperatures [lmap point $points {expr {double([lindex $point 0])}}]
    foreach list $lists {
        if {$temperatures == [lmap t $list {expr {double($t)}}]} {
            return [llength $list]
        }
    }
    error "the run holds the temperatures {$temperatures}, not [join [lmap list $lists {string cat \{$list\}}] { or }]"
}

# The points at the given temperatures
proc trim::select {points temperatures} {
    return [lmap temperature $temperatures {list $temperature [at $points $temperature]}]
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

# Worst residual over the nine temperatures and over the five that the bench
# keeps, both from one nine-point run, and the nine less the five, in C
proc trim::nine_against_five {points} {
    variable five
    variable nine
    if {[check_temperatures $points] != [llength $nine]} {
        error "the run holds [llength $points] temperatures, not nine"
    }
    set all [residual $points 25 105]
    set kept [residual [select $points $five] 25 105]
    return [list $all $kept [expr {$all - $kept}]]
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
# I_P/(I_P + I_V) in percent of their means. The core's PTAT-ring output
# carries 1.86 I_P and its sum-ring output I_P + I_V, and a constant factor
# leaves a relative spread unchanged. Records at 27 C carry the supply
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
            set ptat [dict get $record ip_ring_ua]
            set sum [dict get $record is_ring_ua]
            if {$ptat <= 0 || $sum <= 0} {
                error "the core current is not positive: PTAT-ring copy $ptat uA, I_P + I_V $sum uA"
            }
            lappend currents $ptat
            lappend ratios [expr {double($ptat) / $sum}]
        } else {
            lappend slope_points [list $temperature $value]
        }
    }
    if {[llength $codes] < 3} {
        error "the supply sweep has [llength $codes] points at 27 C, not three"
    }
    set slope [lindex [line $slope_points 25 105] 0]
    return [list [expr {[spread $codes] / $slope}] \
        [relative_spread $currents "core current"] \
        [relative_spread $ratios "current ratio"]]
}
