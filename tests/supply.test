# Supply-shift arithmetic

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl trim.tcl]

proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance}
}

# one record, with the PTAT period set from the code wanted at W = 12
proc record {vdd temperature code current {sum 2.2}} {
    dict create vdd_v $vdd temp_c $temperature sum_ns 250.0 \
        ptat_ns [expr {4096 * 250.0 / $code}] ip_ring_ua $current is_ring_ua $sum
}

proc sweep {codes currents {sums {2.2 2.2 2.2}}} {
    set records [list [record 1.8 25 1909.5 1.0] [record 1.8 105 2413.5 1.1]]
    foreach vdd {1.62 1.8 1.98} code $codes current $currents sum $sums {
        lappend records [record $vdd 27 $code $current $sum]
    }
    return $records
}

test supply-1 {a flat code and current give no shift} -body {
    lassign [trim::supply [sweep {1922 1922 1922} {1 1 1}] 12] shift current
    list [near $shift 0] [near $current 0]
} -result {1 1}

test supply-2 {6.3 codes of spread at 6.3 codes/C is 1 C} -body {
    lassign [trim::supply [sweep {1920 1922 1926.3} {1 1 1}] 12] shift
    near $shift 1.0
} -result 1

test supply-3 {the spread does not depend on the order of the sweep} -body {
    lassign [trim::supply [sweep {1926.3 1922 1920} {1 1 1}] 12] shift
    near $shift 1.0
} -result 1

test supply-4 {current spread in percent of its mean} -body {
    lassign [trim::supply [sweep {1922 1922 1922} {0.998 1.0 1.002}] 12] shift current
    near $current 0.4
} -result 1

test supply-5 {current spread when the largest value comes first} -body {
    lassign [trim::supply [sweep {1922 1922 1922} {1.002 1.0 0.998}] 12] shift current
    near $current 0.4
} -result 1

test supply-6 {a sweep with a point missing is an error} -body {
    set records [lrange [sweep {1922 1922 1922} {1 1 1}] 0 end-1]
    trim::supply $records 12
} -returnCodes error -result {the supply sweep has 2 points at 27 C, not three}

test supply-7 {no slope point is an error} -body {
    set records [lrange [sweep {1922 1922 1922} {1 1 1}] 1 end]
    trim::supply $records 12
} -returnCodes error -result {no point at 25 C}

test supply-8 {a dead core is an error} -body {
    trim::supply [sweep {1922 1922 1922} {0 0 0}] 12
} -returnCodes error -match glob -result {the core current is not positive*}

test supply-9 {I_P and I_P + I_V moving together leave the ratio flat} -body {
    lassign [trim::supply [sweep {1922 1922 1922} {0.99 1.0 1.01} {1.98 2.0 2.02}] 12] shift current ratio
    list [near $current 2.0] [near $ratio 0]
} -result {1 1}

test supply-10 {ratio spread in percent of its mean, in both orders} -body {
    set rising [lindex [trim::supply [sweep {1922 1922 1922} {1 1 1} {2.002 2.0 1.998}] 12] 2]
    set falling [lindex [trim::supply [sweep {1922 1922 1922} {1 1 1} {1.998 2.0 2.002}] 12] 2]
    list [near $rising 0.2 1e-5] [near $falling 0.2 1e-5]
} -result {1 1}

test supply-11 {a dead sum copy is an error, not a large ratio} -body {
    trim::supply [sweep {1922 1922 1922} {1 1 1} {2.2 0 2.2}] 12
} -returnCodes error -match glob -result {the core current is not positive*}

cleanupTests
