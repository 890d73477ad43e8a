package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl logic.tcl]

proc case {name} {
    set channel [open [file join $::here cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# counts

test count-passed {a passing bench log gives 0 failures} -body {
    logic::count [case logic_log_passed.txt] failures
} -result 0

test count-failed {the count line is read, not the number of FAIL lines} -body {
    logic::count [case logic_log_failed.txt] failures
} -result 3

test count-reset {the reset log gives 27 unknowns and 144 cases} -body {
    set text [case logic_log_reset.txt]
    list [logic::count $text unknowns] [logic::count $text cases]
} -result {27 144}

test count-leading-zero {a count with a leading zero is decimal} -body {
    logic::count "failures = 010\n" failures
} -result 10

test count-cut {a log cut before the count line is refused} -body {
    logic::count [case logic_log_cut.txt] failures
} -returnCodes error -result {no figure failures in the log}

test count-other-name {a count under another name is not taken} -body {
    logic::count [case logic_log_reset.txt] failures
} -returnCodes error -result {no figure failures in the log}

test count-twice-rising {two count lines, smaller first, are refused} -body {
    logic::count "failures = 0\nfailures = 4\n" failures
} -returnCodes error -result {figure failures was printed 2 times}

test count-twice-falling {two count lines, larger first, are refused} -body {
    logic::count "failures = 4\nfailures = 0\n" failures
} -returnCodes error -result {figure failures was printed 2 times}

test count-negative {a negative count is refused} -body {
    logic::count "failures = -1\n" failures
} -returnCodes error -result {failures is '-1', not a count}

test count-fraction {a fractional count is refused} -body {
    logic::count "unknowns = 2.5\n" unknowns
} -returnCodes error -result {unknowns is '2.5', not a count}

test count-text {a count that is text is refused} -body {
    logic::count "failures = x\n" failures
} -returnCodes error -result {figure failures is not a number: x}

# problems

test problems-fatal {a fatal in the log is found} -body {
    logic::problems [case logic_log_fatal.txt]
} -result {{FATAL: model/ducat_model.sv:84: ducat_model: REF_TEMP_C is not set}}

test problems-clean {a clean log has none} -body {
    logic::problems [case logic_log_failed.txt]
} -result {}

# runs

set work [makeDirectory logic_runs]

test simulate-finishes {a bench that finishes returns what it printed} -body {
    logic::count [logic::simulate $work finishes [list [file join $here cases logic_finishes.sv]]] failures
} -result 2

test simulate-fatal {a bench that stops with a fatal is refused} -body {
    logic::simulate $work fatal [list [file join $here cases logic_fatal.sv]]
} -returnCodes error -match glob -result {vvp failed:*}

test simulate-error {a bench that reports an error and goes on is refused} -body {
    logic::simulate $work error [list [file join $here cases logic_error.sv]]
} -returnCodes error -match glob -result {vvp reported 'ERROR: *a check failed*}

test simulate-broken {a source that does not compile is refused} -body {
    logic::simulate $work broken [list [file join $here cases logic_broken.sv]]
} -returnCodes error -match glob -result {iverilog failed:*}

test simulate-missing {a missing source is refused} -body {
    logic::simulate $work missing [list [file join $here cases logic_absent.sv]]
} -returnCodes error -match glob -result {iverilog failed:*}

test folder-signoff {the sign-off's run folder is used when it is set} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [file join $work signoff_run]
} -body {
    expr {[logic::folder $here logic] eq [file normalize [file join $work signoff_run]]
          && [file isdirectory [file join $work signoff_run]]}
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result 1

removeDirectory logic_runs

cleanupTests
