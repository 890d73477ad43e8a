# Locking run arithmetic

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl lock.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance}
}

# f_P/f_S on a straight line through 1 at 20 C, 0.4 % a degree
proc straight {temperatures} {
    lmap t $temperatures {list $t [expr {1.0 + 0.004 * ($t - 20)}]}
}

proc bump {steps temperature percent} {
    lmap step $steps {
        lassign $step t ratio
        if {$t == $temperature} {
            set ratio [expr {$ratio * (1 + $percent / 100.0)}]
        }
        list $t $ratio
    }
}

test lock-1 {a straight line deviates nowhere and crosses 1 at 20 C} -body {
    set rows [lock::deviations [straight {18 19 20 21 22}]]
    list [near [lock::worst $rows] 0 1e-12] [near [lock::crossing $rows] 20.0 1e-9]
} -result {1 1}

test lock-2 {a step held 0.06 % high shows 0.06 % there and half of it beside} -body {
    set rows [lock::deviations [bump [straight {18 19 20 21 22}] 20 0.06]]
    list [near [lindex $rows 2 2] 0.06 1e-6] [near [lindex $rows 1 2] -0.03 1e-3] \
        [near [lock::worst $rows] 0.06 1e-6] [lindex $rows 0 2] [lindex $rows 4 2]
} -result {1 1 1 {} {}}

test lock-3 {a larger dip comes out as the worst, with its sign, after a smaller bump} -body {
    set steps [bump [bump [straight {18 19 20 21 22}] 19 0.02] 21 -0.05]
    near [lock::worst [lock::deviations $steps]] -0.05 2e-3
} -result 1

test lock-4 {a larger bump comes out as the worst before a smaller dip} -body {
    set steps [bump [bump [straight {18 19 20 21 22}] 19 0.05] 21 -0.02]
    near [lock::worst [lock::deviations $steps]] 0.05 2e-3
} -result 1

test lock-5 {steps given out of order are sorted by temperature} -body {
    set rows [lock::deviations [bump [straight {22 18 20 19 21}] 20 0.06]]
    list [lmap row $rows {lindex $row 0}] [near [lindex $rows 2 2] 0.06 1e-6]
} -result {{18 19 20 21 22} 1}

test lock-6 {a ratio falling through 1 still gives its crossing} -body {
    set rows [lock::deviations {{18 1.008} {19 1.004} {20 0.996}}]
    near [lock::crossing $rows] 19.5
} -result 1

test lock-7 {two steps are too few} -body {
    lock::deviations [straight {19 20}]
} -returnCodes error -result {a locking run needs three steps or more, got 2}

test lock-8 {the same temperature twice is an error} -body {
    lock::deviations [straight {19 20 20 21}]
} -returnCodes error -result {two steps at 20 C}

test lock-9 {no crossing in the range is an error} -body {
    lock::crossing [lock::deviations [straight {22 23 24}]]
} -returnCodes error -result {f_P/f_S does not cross 1 between 22 and 24 C}

test lock-10 {a step's temperature and ratio from its log} -body {
    lock::step [file join $cases lock_log_step.txt]
} -result {20.0 1.010000000e+00}

test lock-11 {a log of two temperatures is refused} -body {
    lock::step [file join $cases lock_log_two_temps.txt]
} -returnCodes error -match glob -result {*ran at 2 temperatures, not one}

test lock-12 {a failed measure is refused} -body {
    lock::step [file join $cases lock_log_failed.txt]
} -returnCodes error -result {figure ratio is not a number: failed}

test lock-13 {a missing log is refused} -body {
    lock::step [file join $cases no_such_log.txt]
} -returnCodes error -match glob -result {no log at *}

test lock-14 {the report fails on a folder without locking runs} -body {
    set script [file join [file dirname [file normalize [info script]]] .. benches lock.tcl]
    exec [info nameofexecutable] $script [file join $cases no_such_run]
} -returnCodes error -match glob -result {no locking runs under *}

cleanupTests
