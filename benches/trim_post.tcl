# Residual after trim, and untrimmed error, from the trim bench's log

source [file join [file dirname [info script]] .. tcl trim.tcl]

set folder $env(SIGNOFF_DIR)
set found [figures::read [file join $folder run.log]]
set records [figures::records $found {temp_c sum_ns ptat_ns drift_pct}]
set points [trim::points $records 12]
trim::check_temperatures $points [expr {[figures::single $found mismatch] != 0}]
puts "worst_drift_pct = [trim::drift $records]"

# per-die fit at 25 and 105 C
set line [trim::line $points 25 105]
puts "slope_codes_per_c = [lindex $line 0]"
puts "code_25 = [trim::at $points 25]"
puts "residual_c = [trim::residual $points 25 105]"

# against the typical die's line, with no trim
set nominal [figures::read [file join [file dirname [info script]] trim_nominal.txt]]
set typical [list [figures::single $nominal slope] [figures::single $nominal intercept]]
puts "untrimmed_c = [trim::worst_error $points $typical]"
