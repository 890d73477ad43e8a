# Worst residual of the nine-point trim bench against its own five points

source [file join [file dirname [info script]] .. tcl trim.tcl]

if {$argc != 1} {
    puts stderr "usage: tclsh benches/trim_nine.tcl RUN_FOLDER"
    exit 2
}
set status 0
foreach corner {tt ss_cold} {
    set log [file join [lindex $argv 0] spec trim ${corner}_points_9.0 run.log]
    if {[catch {
        set found [figures::read $log]
        set points [trim::points [figures::records $found {temp_c sum_ns ptat_ns}] 12]
        trim::nine_against_five $points
    } result]} {
        puts stderr "$corner: $result"
        set status 1
        continue
    }
    lassign $result all kept difference
    puts [format "%s: worst residual %.3f C over nine points, %.3f C over five, difference %+.3f C" \
        $corner $all $kept $difference]
}
exit $status
