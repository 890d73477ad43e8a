package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl flow.tcl]

proc case {name} {
    set channel [open [file join $::here cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# timing

test figure-known {the slow corner's setup slack is read from its log} -body {
    flow::figure [case flow_sta_slow.log] setup_slack_ns
} -result 3.5755

test figure-missing {a timing run that stopped prints no slack, which is refused} -body {
    flow::figure [case flow_sta_no_figures.log] hold_slack_ns
} -returnCodes error -result {no figure hold_slack_ns in the log}

test figure-twice {two lines of one figure are refused} -body {
    flow::figure "setup_slack_ns = 1.0\nsetup_slack_ns = 2.0\n" setup_slack_ns
} -returnCodes error -result {figure setup_slack_ns was printed 2 times}

test figure-no-path {OpenSTA's slack of 1e30 means no timed path and is refused} -body {
    flow::figure [case flow_sta_no_path.log] setup_slack_ns
} -returnCodes error -match glob -result {*no path was timed}

test figure-nan {nan is refused} -body {
    flow::figure "hold_slack_ns = nan" hold_slack_ns
} -returnCodes error -match glob -result {*not a number}

test worst-setup-slow-first {setup is worst at the slow corner, listed first} -body {
    flow::worst_slack [dict create slow [case flow_sta_slow.log] fast [case flow_sta_fast.log]] setup_slack_ns
} -result {3.5755 slow}

test worst-setup-fast-first {setup is worst at the slow corner, listed second} -body {
    flow::worst_slack [dict create fast [case flow_sta_fast.log] slow [case flow_sta_slow.log]] setup_slack_ns
} -result {3.5755 slow}

test worst-hold-slow-first {hold is worst at the fast corner, listed second} -body {
    flow::worst_slack [dict create slow [case flow_sta_slow.log] fast [case flow_sta_fast.log]] hold_slack_ns
} -result {0.2068 fast}

test worst-hold-fast-first {hold is worst at the fast corner, listed first} -body {
    flow::worst_slack [dict create fast [case flow_sta_fast.log] slow [case flow_sta_slow.log]] hold_slack_ns
} -result {0.2068 fast}

test worst-negative {a negative slack is kept with its sign} -body {
    flow::worst_slack [dict create slow [case flow_sta_violated.log] fast [case flow_sta_fast.log]] setup_slack_ns
} -result {-0.1234 slow}

test worst-one-missing {a corner without its figure fails the whole reading} -body {
    flow::worst_slack [dict create slow [case flow_sta_slow.log] fast [case flow_sta_no_figures.log]] setup_slack_ns
} -returnCodes error -match glob -result {fast corner: no figure*}

test worst-none {no timing log at all is refused} -body {
    flow::worst_slack {} setup_slack_ns
} -returnCodes error -result {no timing log}

# routing

test drc-clean {the last count of a clean route is taken, not the first} -body {
    flow::drc_count [case flow_route_clean.log] ""
} -result 0

test drc-last {three violations left after the last iteration} -body {
    flow::drc_count [case flow_route_violations.log] [case flow_drc_three.rpt]
} -result 3

test drc-report-larger {a report with more entries than the log's count wins} -body {
    flow::drc_count [case flow_route_clean.log] [case flow_drc_three.rpt]
} -result 3

test drc-no-count {a log without the router's count is refused} -body {
    flow::drc_count [case flow_route_not_routed.log] ""
} -returnCodes error -match glob -result {*no violation count}

test drc-garbled {a report with foreign lines is refused} -body {
    flow::drc_count [case flow_route_clean.log] [case flow_drc_garbled.rpt]
} -returnCodes error -match glob -result {*not violation entries}

test drc-text {a report holding only an error message is refused} -body {
    flow::drc_count [case flow_route_clean.log] [case flow_drc_text.rpt]
} -returnCodes error -match glob -result {*not violation entries}

test antenna-clean {a clean antenna check gives zero} -body {
    flow::antenna_count [case flow_route_clean.log]
} -result 0

test antenna-last {the last check's one net and two pins are summed} -body {
    flow::antenna_count [case flow_route_violations.log]
} -result 3

test antenna-missing {a log cut before the antenna check is refused} -body {
    flow::antenna_count [case flow_route_cut.log]
} -returnCodes error -match glob -result {*no antenna check}

# make variables

test variable-known {a printed variable is read} -body {
    flow::make_variable [case flow_make_print.txt] REPORTS_DIR
} -result build/flow/reports/sky130hd/ducat_seq/base

test variable-empty {an empty variable is refused} -body {
    flow::make_variable [case flow_make_print.txt] FAST_LIB_FILES
} -returnCodes error -match glob -result {*no single value of FAST_LIB_FILES}

test variable-missing {a variable that make did not print is refused} -body {
    flow::make_variable [case flow_make_print.txt] LOG_DIR
} -returnCodes error -match glob -result {*no single value of LOG_DIR}

cleanupTests
