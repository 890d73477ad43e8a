# Trim arithmetic

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl trim.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance}
}

# codes from ring periods
test trim-code-1 {a sum period half the PTAT period gives half of 2^W} -body {
    trim::code 250 500 12
} -result 2048.0

test trim-code-2 {swapping the rings doubles instead of halves} -body {
    trim::code 500 250 12
} -result 8192.0

test trim-code-3 {a window of 2^6} -body {
    trim::code 100 250 6
} -result 25.6

test trim-code-4 {a dead ring is an error} -body {
    trim::code 250 0 12
} -returnCodes error -match glob -result {ring periods must be positive*}

# line and residual on a straight transfer
test trim-line-1 {slope and intercept of a straight transfer} -body {
    set points {{-40 1500.0} {25 1909.5} {105 2413.5} {125 2539.5}}
    lassign [trim::line $points 25 105] slope intercept
    list [near $slope 6.3] [near $intercept 1752.0]
} -result {1 1}

test trim-residual-1 {a straight transfer leaves only the counting error} -body {
    set points {{-40 1500.0} {25 1909.5} {105 2413.5} {125 2539.5}}
    near [trim::residual $points 25 105] [expr {3.6 / 6.3}]
} -result 1

test trim-residual-2 {6.3 codes high at -40 C is 1 C} -body {
    set points {{-40 1506.3} {25 1909.5} {105 2413.5} {125 2539.5}}
    near [trim::residual $points 25 105] [expr {1.0 + 3.6 / 6.3}]
} -result 1

test trim-residual-3 {the larger error wins when it is negative and comes last} -body {
    set points {{-40 1503.15} {25 1909.5} {105 2413.5} {125 2526.9}}
    near [trim::residual $points 25 105] [expr {2.0 + 3.6 / 6.3}]
} -result 1

test trim-residual-4 {the larger error wins when it is positive and comes first} -body {
    set points {{-40 1512.6} {25 1909.5} {105 2413.5} {125 2536.35}}
    near [trim::residual $points 25 105] [expr {2.0 + 3.6 / 6.3}]
} -result 1

test trim-residual-5 {a falling code is an error, not a small residual} -body {
    set points {{-40 2539.5} {25 2413.5} {105 1909.5} {125 1500.0}}
    trim::residual $points 25 105
} -returnCodes error -match glob -result {the code falls with temperature*}

test trim-residual-6 {a missing trim point is an error} -body {
    trim::residual {{-40 1500.0} {25 1909.5}} 25 105
} -returnCodes error -result {no point at 105 C}

# from a log
test trim-log-1 {records from a log give the known residual} -body {
    set found [figures::read [file join $cases trim_log_linear.txt]]
    set points [trim::points [figures::records $found {temp_c sum_ns ptat_ns}] 12]
    list [llength $points] [near [trim::residual $points 25 105] [expr {3.6 / 6.3}] 1e-6]
} -result {4 1}

test trim-log-2 {a failed measure stops the arithmetic} -body {
    figures::read [file join $cases trim_log_failed.txt]
} -returnCodes error -result {figure ptat_ns is not a number: failed}

test trim-log-3 {a record cut short is an error} -body {
    set found [figures::read [file join $cases trim_log_short.txt]]
    figures::records $found {temp_c sum_ns ptat_ns}
} -returnCodes error -result {figure ptat_ns was printed 1 times, not 2}

test trim-log-4 {a missing log is an error} -body {
    figures::read [file join $cases no_such_log.txt]
} -returnCodes error -match glob -result {no log at *}

test trim-log-5 {a temperature printed twice is an error} -body {
    trim::points {{temp_c 25 sum_ns 250 ptat_ns 500} {temp_c 25 sum_ns 250 ptat_ns 510}} 12
} -returnCodes error -result {temperature 25 appears twice}

# drift between the halves of a ring's record
proc drifting {first second} {
    list [dict create temp_c -40 drift_pct $first] [dict create temp_c 125 drift_pct $second]
}

test trim-drift-1 {the worst drift is returned when it comes last} -body {
    trim::drift [drifting 0.01 0.03]
} -result 0.03

test trim-drift-2 {the worst drift is returned when it comes first} -body {
    trim::drift [drifting 0.03 0.01]
} -result 0.03

test trim-drift-3 {a negative drift is a garbled record} -body {
    trim::drift [drifting 0.01 -0.1]
} -returnCodes error -result {negative drift -0.1 % at 125 C}

test trim-drift-4 {a log without drift figures is an error} -body {
    set found [figures::read [file join $cases trim_log_short.txt]]
    figures::records $found {temp_c drift_pct}
} -returnCodes error -result {no figure drift_pct in the log}

test trim-drift-5 {drift from a log} -body {
    set found [figures::read [file join $cases trim_log_linear.txt]]
    trim::drift [figures::records $found {temp_c sum_ns ptat_ns drift_pct}]
} -result 0.004

# the 13-bit code at W = 12
test trim-code-5 {rings at the same frequency give 4096, above 12 bits} -body {
    trim::code 200 200 12
} -result 4096.0

test trim-residual-7 {the counting error is 3.6 counts at 12.3 codes/C} -body {
    set points {{-40 3296.0} {25 4095.5} {105 5079.5} {125 5325.5}}
    near [trim::residual $points 25 105] [expr {3.6 / 12.3}]
} -result 1

# temperature lists
proc line_points {temperatures} {
    lmap t $temperatures {list $t [expr {4095.5 + 12.3 * ($t - 25)}]}
}

test trim-list-1 {the five-point list is accepted} -body {
    trim::check_temperatures [line_points {-40 25 65 105 125}]
} -result 5

test trim-list-2 {the nine-point list is accepted} -body {
    trim::check_temperatures [line_points {-40 -20 0 25 45 65 85 105 125}]
} -result 9

test trim-list-3 {a run cut short after four points is refused} -body {
    trim::check_temperatures [line_points {-40 25 65 105}]
} -returnCodes error -match glob -result {the run holds the temperatures*}

test trim-list-4 {the old nine-point list with 27 C is refused} -body {
    trim::check_temperatures [line_points {-40 -20 0 27 45 65 85 105 125}]
} -returnCodes error -match glob -result {the run holds the temperatures*}

test trim-list-5 {a mismatch sample's four-point list is accepted} -body {
    trim::check_temperatures [line_points {-40 25 105 125}] 1
} -result 4

test trim-list-7 {a corner run with the sample list is refused} -body {
    trim::check_temperatures [line_points {-40 25 105 125}]
} -returnCodes error -match glob -result {the run holds the temperatures*}

test trim-list-8 {a mismatch sample with the five-point list is refused} -body {
    trim::check_temperatures [line_points {-40 25 65 105 125}] 1
} -returnCodes error -match glob -result {the run holds the temperatures*}

test trim-list-6 {four points without the cold end are refused} -body {
    trim::check_temperatures [line_points {25 65 105 125}]
} -returnCodes error -match glob -result {the run holds the temperatures*}

# nine points against their own five
proc bent {offsets} {
    set points [line_points {-40 -20 0 25 45 65 85 105 125}]
    dict for {temperature codes} $offsets {
        set index [lsearch -index 0 $points $temperature]
        lset points $index 1 [expr {[lindex $points $index 1] + $codes}]
    }
    return $points
}

test trim-nine-1 {a bend at -20 C only is seen by nine points alone} -body {
    lassign [trim::nine_against_five [bent {-20 24.6}]] all kept difference
    list [near $all [expr {2.0 + 3.6 / 12.3}]] [near $kept [expr {3.6 / 12.3}]] [near $difference 2.0]
} -result {1 1 1}

test trim-nine-2 {a larger bend at -40 C than at -20 C gives no difference} -body {
    lassign [trim::nine_against_five [bent {-40 -24.6 -20 12.3}]] all kept difference
    list [near $all [expr {2.0 + 3.6 / 12.3}]] [near $difference 0.0]
} -result {1 1}

test trim-nine-3 {a larger bend at -20 C than at -40 C gives its excess} -body {
    lassign [trim::nine_against_five [bent {-40 -12.3 -20 24.6}]] all kept difference
    list [near $kept [expr {1.0 + 3.6 / 12.3}]] [near $difference 1.0]
} -result {1 1}

test trim-nine-4 {a five-point run is refused} -body {
    trim::nine_against_five [line_points {-40 25 65 105 125}]
} -returnCodes error -result {the run holds 5 temperatures, not nine}

test trim-nine-5 {the script fails on a run folder without the nine-point logs} -body {
    set script [file join [file dirname [file normalize [info script]]] .. benches trim_nine.tcl]
    exec [info nameofexecutable] $script [file join $cases no_such_run]
} -returnCodes error -match glob -result {tt: no log at *}

cleanupTests
