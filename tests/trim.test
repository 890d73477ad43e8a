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

cleanupTests
