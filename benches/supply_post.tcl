# Code shift over the supply range, and the core's own shifts

source [file join [file dirname [info script]] .. tcl trim.tcl]

set found [figures::read [file join $env(SIGNOFF_DIR) run.log]]
set records [figures::records $found {vdd_v temp_c sum_ns ptat_ns drift_pct ip_ua is_ua}]
puts "worst_drift_pct = [trim::drift $records]"
lassign [trim::supply $records 12] shift ip_shift ratio_shift
puts "shift_c = $shift"
puts "ip_shift_pct = $ip_shift"
puts "ratio_shift_pct = $ratio_shift"
