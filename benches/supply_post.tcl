# Code shift over the supply range, and the core's own shifts of I_P and of
# I_P/(I_P + I_V)

source [file join [file dirname [info script]] .. tcl trim.tcl]

set found [figures::read [file join $env(SIGNOFF_DIR) run.log]]
set records [figures::records $found {vdd_v temp_c sum_ns ptat_ns drift_pct ip_ring_ua is_ring_ua}]
puts "worst_drift_pct = [trim::drift $records]"
lassign [trim::supply $records 12] shift ip_shift ratio_shift
puts "shift_c = $shift"
puts "ip_shift_pct = $ip_shift"
puts "ratio_shift_pct = $ratio_shift"
