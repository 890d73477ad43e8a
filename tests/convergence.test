# Convergence comparison

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl convergence.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance}
}

test convergence-1 {a refined code 0.1 % high is +0.1 %} -body {
    lassign [convergence::compare {{-40 1500.0} {25 2000.0}} {{-40 1500.0} {25 2002.0}}] rows worst
    list [near [lindex $rows 1 1] 0.1] [near $worst 0.1]
} -result {1 1}

test convergence-2 {a refined code below the base gives a negative difference and the worst magnitude} -body {
    lassign [convergence::compare {{-40 1500.0} {25 2000.0}} {{-40 1497.0} {25 2001.0}}] rows worst
    list [near [lindex $rows 0 1] -0.2] [near $worst 0.2]
} -result {1 1}

test convergence-3 {the worst is found whichever temperature holds it} -body {
    lassign [convergence::compare {{-40 1500.0} {25 2000.0}} {{-40 1500.3} {25 2004.0}}] rows worst
    near $worst 0.2
} -result 1

test convergence-4 {a temperature missing from the refined run is an error} -body {
    convergence::compare {{-40 1500.0} {25 2000.0}} {{-40 1500.0}}
} -returnCodes error -result {no point at 25 C}

test convergence-5 {an extra temperature in the refined run is an error} -body {
    convergence::compare {{-40 1500.0}} {{-40 1500.0} {25 2000.0}}
} -returnCodes error -result {the runs hold 1 and 2 temperatures}

test convergence-6 {a log with a failed measure is an error} -body {
    convergence::points [file join $cases trim_log_failed.txt]
} -returnCodes error -result {figure ptat_ns is not a number: failed}

cleanupTests
