package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl process.tcl]

proc case {name} {
    set channel [open [file join $::here cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# step

test step-known {30, 35 and 40 MHz give codes 240, 280, 320 and a 14.286 % step} -body {
    set codes [lmap freq {30 35 40} {process::pcode $freq}]
    list $codes [format %.3f [process::step_pct {*}$codes]]
} -result {{240 280 320} 14.286}

test step-lower-smaller {the slow-to-typical step is taken when it is the smaller} -body {
    format %.3f [process::step_pct 250 270 320]
} -result 8.000

test step-upper-smaller {the typical-to-fast step is taken when it is the smaller} -body {
    format %.3f [process::step_pct 200 270 290]
} -result 7.407

test step-misordered {a fast section slower than typical gives a negative step} -body {
    expr {[process::step_pct 240 280 260] < 0}
} -result 1

test step-zero {a zero code is refused} -body {
    process::step_pct 0 280 320
} -returnCodes error -match glob -result {*not a positive number*}

test step-text {a code that is not a number is refused} -body {
    process::step_pct 240 abc 320
} -returnCodes error -match glob -result {*not a positive number*}

# code

test pcode-floor {the counter counts whole periods: 33.517 MHz over 8 us is 268} -body {
    process::pcode 33.5171
} -result 268

test pcode-negative {a negative frequency is refused} -body {
    process::pcode -35
} -returnCodes error -match glob -result {*not a positive number*}

# figures

test figure-known {the frequency is read from a log} -body {
    process::figure [process::read_figures [case process_log_good.txt]] freq_mhz
} -result 33.5171

test figure-missing {a log without the frequency is refused} -body {
    process::figure [process::read_figures [case process_log_no_freq.txt]] freq_mhz
} -returnCodes error -match glob -result {no line 'freq_mhz = number'*}

test figure-failed {a failed measure is refused} -body {
    process::figure [process::read_figures [case process_log_failed_freq.txt]] freq_mhz
} -returnCodes error -match glob -result {freq_mhz is 'failed'*}

test figure-nan {nan is refused} -body {
    process::figure [process::read_figures "freq_mhz = nan"] freq_mhz
} -returnCodes error -match glob -result {*not a number}

# header

test header-to-ff {tt to ff swaps the fet parameters and both corner lines, and nothing else} -body {
    set before [split [case process_header_tt.spice] \n]
    set after [split [process::swap_header [case process_header_tt.spice] ff] \n]
    set changed {}
    foreach old $before new $after {
        if {$old ne $new} {
            lappend changed [file tail [lindex $new end]]
        }
    }
    set changed
} -result {parameters_fet_ff.spice ff.spice specialized_cells.spice}

test header-corner-folder {the specialized cells come from the new section's folder} -body {
    regexp {corners/ss/specialized_cells\.spice} [process::swap_header [case process_header_tt.spice] ss]
} -result 1

test header-from-ss-cold {a slow cold header becomes tt with nominal passives, 27 C and 1.8 V} -body {
    set text [process::swap_header [case process_header_ss_cold.spice] tt]
    list [regexp {parameters_fet_tt\.spice} $text] [regexp {corners/tt\.spice} $text] \
        [regexp {parameters_res_nom\.spice} $text] [regexp {parameters_cap_nom\.spice} $text] \
        [regexp {rescap/res_typical__cap_typical\.spice} $text] [regexp {_high} $text] \
        [regexp -line {^\.temp 27$} $text] [regexp -line {^\.param vdd=1\.8$} $text]
} -result {1 1 1 1 1 0 1 1}

test header-no-corner {a header without its corner line is refused} -body {
    process::swap_header [case process_header_no_corner.spice] ss
} -returnCodes error -match glob -result {*0 lines of kind 'corner'*}

test header-no-temp {a header without .temp is refused} -body {
    process::swap_header [case process_header_no_temp.spice] ss
} -returnCodes error -match glob -result {*0 lines of kind 'temp'*}

test header-section {an unknown section is refused} -body {
    process::swap_header [case process_header_tt.spice] xx
} -returnCodes error -match glob -result {unknown process section*}

cleanupTests
