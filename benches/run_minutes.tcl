# Run-minutes of a sign-off run, by configuration and bench

source [file join [file dirname [info script]] .. tcl runtime.tcl]

if {$argc != 1} {
    puts stderr "usage: tclsh benches/run_minutes.tcl SIGNOFF_FOLDER"
    exit 2
}
if {[catch {runtime::tally [lindex $argv 0]} result]} {
    puts stderr "run-minutes not counted: $result"
    exit 1
}
lassign $result total rows
foreach row $rows {
    lassign $row group minutes runs
    puts [format "  %-28s %7.1f min in %3d runs" $group $minutes $runs]
}
puts [format "run_minutes = %.1f" $total]
