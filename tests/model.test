package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl model.tcl]

proc case {name} {
    set channel [open [file join $::here cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Block records made from a known model, with the area ratio of 8. Currents
# follow I_P = VT ln 8 / R1 and I_V = VBE / R2, the PTAT ring runs from 2 I_P
# and the sum ring from I_P + I_V, and both rings follow one power law.
proc synthetic {} {
    set r1_0 58000.0; set r1_tc1 1.5e-3; set r1_tc2 2e-6
    set r2_0 300000.0; set r2_tc1 1.5e-3; set r2_tc2 2e-6
    set vbe_0 0.68; set vbe_tc1 -1.8e-3; set vbe_tc2 -1e-6
    set ip_vc1 0.01; set iv_vc1 -0.004
    set ring_f 3.5e6; set ring_ref 1.7e-6; set exponent_0 1.02
    set exponent_tc1 -1e-5; set exponent_vc1 0.03; set ring_tc1 -1e-3; set ring_vc1 0.05
    set cores {}; set rings {}; set procrings {}; set wakes {}
    set index 0
    foreach {temp supply} {-40 1.8 25 1.8 27 1.8 105 1.8 125 1.8 27 1.62 27 1.98} {
        set dt [expr {$temp - 27.0}]
        set dv [expr {$supply - 1.8}]
        set r1 [expr {$r1_0 * (1 + $r1_tc1 * $dt + $r1_tc2 * $dt * $dt)}]
        set r2 [expr {$r2_0 * (1 + $r2_tc1 * $dt + $r2_tc2 * $dt * $dt)}]
        set vbe [expr {$vbe_0 + $vbe_tc1 * $dt + $vbe_tc2 * $dt * $dt}]
        set ip [expr {[model::thermal_voltage $temp] * log(8) / $r1 * (1 + $ip_vc1 * $dv)}]
        set iv [expr {$vbe / $r2 * (1 + $iv_vc1 * $dv)}]
        set ip_ring [expr {1.86 * $ip}]
        set is_ring [expr {$ip + $iv}]
        lappend cores [dict create index $index temp $temp supply $supply ip_ring $ip_ring is_ring $is_ring vbe $vbe]
        set exponent [expr {$exponent_0 + $exponent_tc1 * $dt + $exponent_vc1 * $dv}]
        foreach current [list $ip_ring $is_ring] {
            set freq [expr {$ring_f * exp($ring_tc1 * $dt + $ring_vc1 * $dv) * pow($current / $ring_ref, $exponent)}]
            lappend rings [dict create index $index temp $temp supply $supply current $current freq $freq]
        }
        if {$temp != 25 && $temp != 105} {
            lappend procrings [dict create index $index temp $temp supply $supply freq [expr {35e6 * exp(-2e-3 * $dt + 0.8 * $dv)}]]
            lappend wakes [dict create index $index temp $temp supply $supply wake_ns [expr {700 * exp(-4e-3 * $dt - 0.5 * $dv)}]]
        }
        incr index
    }
    list $cores $rings $procrings $wakes
}

# fits

test quadratic-exact {three points of a known quadratic give its coefficients} -body {
    set xs {-40 27 125}
    set ys [lmap x $xs {expr {1 + 2e-3 * ($x - 27) + 1e-5 * ($x - 27) ** 2}}]
    lassign [model::anchored_quadratic $xs $ys 27 1.0] a b
    list [near $a 2e-3 1e-12] [near $b 1e-5 1e-14]
} -result {1 1}

test quadratic-falling {a falling line gives a negative first coefficient and no second} -body {
    set xs {-40 25 27 105 125}
    set ys [lmap x $xs {expr {0.68 - 1.8e-3 * ($x - 27)}}]
    lassign [model::anchored_quadratic $xs $ys 27 0.68] a b
    list [near $a -1.8e-3 1e-12] [near $b 0 1e-14]
} -result {1 1}

test quadratic-least-squares {three points besides the anchor give the least-squares answer 1/11 and 13/11} -body {
    lassign [model::anchored_quadratic {-1 0 1 2} {1 0 1 5} 0 0.0] a b
    list [near $a [expr {1.0 / 11}] 1e-12] [near $b [expr {13.0 / 11}] 1e-12]
} -result {1 1}

test quadratic-short {one point besides the anchor is refused} -body {
    model::anchored_quadratic {27 125} {1.0 1.2} 27 1.0
} -returnCodes error -match glob -result {*two distinct points*}

test quadratic-lengths {unequal lists are refused} -body {
    model::anchored_quadratic {-40 27 125} {1.0 1.2} 27 1.0
} -returnCodes error -match glob -result {*abscissas*}

test power-law-known {two points of f = 3.5 MHz (I / 1.7 uA)^1.02 give it back} -body {
    set f1 [expr {3.5e6 * pow(1.2e-6 / 1.7e-6, 1.02)}]
    set f2 [expr {3.5e6 * pow(2.4e-6 / 1.7e-6, 1.02)}]
    lassign [model::power_law 1.2e-6 $f1 2.4e-6 $f2 1.7e-6] freq exponent
    list [near $freq 3.5e6 1e-3] [near $exponent 1.02 1e-9]
} -result {1 1}

test power-law-order {the points may come in either order} -body {
    set f1 [expr {3.5e6 * pow(1.2e-6 / 1.7e-6, 0.98)}]
    set f2 [expr {3.5e6 * pow(2.4e-6 / 1.7e-6, 0.98)}]
    lassign [model::power_law 2.4e-6 $f2 1.2e-6 $f1 1.7e-6] freq exponent
    list [near $freq 3.5e6 1e-3] [near $exponent 0.98 1e-9]
} -result {1 1}

test power-law-zero {a ring that never ran is refused} -body {
    model::power_law 1.2e-6 0 2.4e-6 5e6 1.7e-6
} -returnCodes error -match glob -result {*not a positive number*}

# The fit refers the ring law to its own current, which moves the law's
# temperature coefficient by the exponent's times the log of the two
# references' ratio.
test fit-synthetic {the fit gives back the parameters of a known model} -body {
    lassign [synthetic] cores rings procrings wakes
    set p [model::fit $cores $rings $procrings $wakes 27 1.8]
    list [near [dict get $p R1_OHM] 58000 0.01] \
        [near [dict get $p R1_TC1] 1.5e-3 1e-9] \
        [near [dict get $p R2_OHM] 300000 0.1] \
        [near [dict get $p VBE_TC1] -1.8e-3 1e-9] \
        [near [dict get $p VBE_TC2] -1e-6 1e-12] \
        [near [dict get $p IP_VC1] 0.01 1e-7] \
        [near [dict get $p IV_VC1] -0.004 1e-7] \
        [near [dict get $p RING_EXPONENT] 1.02 1e-9] \
        [near [dict get $p RING_EXP_VC1] 0.03 1e-7] \
        [near [dict get $p RING_F_TC1] [expr {-1e-3 - 1e-5 * log([dict get $p RING_REF_A] / 1.7e-6)}] 1e-9] \
        [near [dict get $p PROC_F_HZ] 35e6 1] \
        [near [dict get $p PROC_F_VC1] 0.8 1e-7] \
        [near [dict get $p WAKE_TC1] -4e-3 1e-9] \
        [near [dict get $p WAKE_VC1] -0.5 1e-7]
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test core-currents {ring copies of 2.232 and 3.0 uA are I_P 1.2 uA and I_V 1.8 uA} -body {
    lassign [model::core_currents [dict create ip_ring 2.232e-6 is_ring 3.0e-6]] ip iv
    list [near $ip 1.2e-6 1e-15] [near $iv 1.8e-6 1e-15]
} -result {1 1}

test fit-copy {the fit hands its PTAT copy ratio to the model} -body {
    lassign [synthetic] cores rings procrings wakes
    dict get [model::fit $cores $rings $procrings $wakes 27 1.8] PTAT_COPY
} -result 1.86

test fit-missing-ring {a core point without its ring records is refused} -body {
    lassign [synthetic] cores rings procrings wakes
    model::fit $cores [lrange $rings 2 end] $procrings $wakes 27 1.8
} -returnCodes error -match glob -result {0 ring records at -40*}

test fit-missing-reference {records without the reference point are refused} -body {
    lassign [synthetic] cores rings procrings wakes
    model::fit $cores $rings $procrings $wakes 27 1.71
} -returnCodes error -match glob -result {0 records at 27 C and 1.71 V*}

# code, slope and agreement

test code-known {a sum period half the PTAT period gives 2048} -body {
    model::code 400 800
} -result 2048.0

test code-swapped {swapped periods give a different code} -body {
    model::code 800 400
} -result 8192.0

test code-zero {a zero period is refused} -body {
    model::code 0 800
} -returnCodes error -match glob -result {*not a positive number*}

test block-code {the block code is 4096 f_P / f_S at the core's currents} -body {
    lassign [synthetic] cores rings
    set core [model::at $cores 27 1.8]
    set ratio [expr {pow([dict get $core ip_ring] / [dict get $core is_ring], 1.02)}]
    near [model::block_code $cores $rings 27 1.8] [expr {4096 * $ratio}] 1e-6
} -result 1

test slope-known {codes 2000 and 2500 at 25 and 105 C give 6.25 per C} -body {
    model::slope 25 2000 105 2500
} -result 6.25

test slope-falling {a falling code gives a negative slope} -body {
    model::slope 25 2500 105 2000
} -result -6.25

test slope-order {temperatures out of order are refused} -body {
    model::slope 105 2500 25 2000
} -returnCodes error -match glob -result {*rising order*}

test error-known {6 codes apart at 6 codes per C is 1 C} -body {
    model::error_c 2200 2194.0 6.0
} -result 1.0

test error-both-orders {the model above or below the transistors gives the same error} -body {
    list [model::error_c 2194 2200.5 6.5] [model::error_c 2207 2200.5 6.5]
} -result {1.0 1.0}

test error-negative-slope {a falling code still gives a positive error} -body {
    model::error_c 2194 2200.0 -6.0
} -result 1.0

test error-zero-slope {a flat code is refused} -body {
    model::error_c 2194 2200.0 0
} -returnCodes error -match glob -result {*unusable*}

# records

test records-core {core records are read from a log} -body {
    set records [model::records [case model_log_core.txt] core]
    list [llength $records] [dict get [lindex $records 1] temp] [dict get [lindex $records 1] vbe]
} -result {2 25.0 0.688395}

test records-garbled {a core record short of a field is refused} -body {
    model::records [case model_log_core_garbled.txt] core
} -returnCodes error -match glob -result {garbled core record*}

test records-failed {a log whose ring failed is refused} -body {
    model::records [case model_log_ring_failed.txt] ring
} -returnCodes error -match glob -result {no ring record*}

test records-nan {a field that is nan is refused} -body {
    model::records "wake 0 27 1.8 nan" wake
} -returnCodes error -match glob -result {*not a number}

test records-duplicate {two records at one point are refused} -body {
    set records [model::records "wake 0 27 1.8 700\nwake 1 27 1.8 710" wake]
    model::at $records 27 1.8
} -returnCodes error -match glob -result {2 records at 27 C*}

# model run

test tcode-good {the model's code is read from its run} -body {
    model::tcode [case model_run_good.txt]
} -result 2188

test tcode-error {a conversion that raised error is refused} -body {
    model::tcode [case model_run_error.txt]
} -returnCodes error -match glob -result {*raised error*}

test tcode-missing {a run without a code is refused} -body {
    model::tcode "pcode = 275\nerror = 0"
} -returnCodes error -match glob -result {*no 'tcode = N'*}

test overrides-form {parameters become one override a line} -body {
    model::overrides [dict create R1_OHM 58000 VBE_TC1 -1.8e-3]
} -result "  .R1_OHM(58000),\n  .VBE_TC1(-0.0018)"

test overrides-text {a parameter that is not a number is refused} -body {
    model::overrides [dict create R1_OHM abc]
} -returnCodes error -match glob -result {R1_OHM is 'abc'*}

cleanupTests
