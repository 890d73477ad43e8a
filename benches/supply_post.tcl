# Code shift over the supply range, and the core current's shift

source [file join [file dirname [info script]] .. tcl trim.tcl]

set found [figures::read [file join $env(SIGNOFF_DIR) run.log]]
set records [figures::records $found {vdd_v temp_c sum_ns ptat_ns ip_ua}]
lassign [trim::supply $records 12] shift ip_shift
puts "shift_c = $shift"
puts "ip_shift_pct = $ip_shift"
