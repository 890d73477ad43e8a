# Ring record drift of the trim and supply benches against the 0.05 % bound
#
#   tclsh benches/drift.tcl SPEC_FOLDER
#
# signoff's goals see only the rows' figures in this configuration, so this
# script reads the worst_drift_pct that each run's post script printed. It
# stops with an error on a missing or unreadable log, and reports a drift
# above the bound without failing, because that item is in the pending list.
source [file join [file dirname [info script]] .. tcl drift.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh benches/drift.tcl SPEC_FOLDER"
    exit 2
}
set bound 0.05
foreach bench {trim supply} {
    if {[catch {drift::worst [lindex $argv 0] $bench} result]} {
        puts stderr "drift check failed: $result"
        exit 1
    }
    lassign $result worst where
    set verdict [expr {$worst <= $bound ? "met" : "unmet"}]
    puts [format "drift %s: worst %.3f %% at %s (at most %.2f %%), %s" $bench $worst $where $bound $verdict]
}
