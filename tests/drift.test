# Tests of the drift reading over a whole run
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl drift.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

test worst-known "the worst drift and its run are found" -body {
    lassign [drift::worst [case drift_run] trim] worst where
    list [format %.4f $worst] $where
} -result {0.1370 ff_hot}

test worst-order-first "a larger value in the first folder is kept" -body {
    drift::worst [case drift_order] trim
} -result {0.2 a}

test worst-order-last "a larger value in the last folder is taken" -body {
    drift::worst [case drift_order_last] trim
} -result {0.2 b}

test worst-supply "each bench is read on its own" -body {
    lassign [drift::worst [case drift_run] supply] worst where
    list [format %.4f $worst] $where
} -result {0.0311 tt_temp_27}

test worst-no-runs "a bench with no runs is refused" -body {
    drift::worst [case drift_run] wake
} -returnCodes error -match glob -result {no runs of the wake bench*}

test worst-missing "a log without the drift is refused" -body {
    drift::worst [case drift_missing] trim
} -returnCodes error -match glob -result {no figure worst_drift_pct*}

test worst-garbled "a drift that is not a number is refused" -body {
    drift::worst [case drift_garbled] trim
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
