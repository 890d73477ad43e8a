# Writes benches/trim_nominal.txt, the typical die's transfer line, from the
# log of a trim run at the typical corner without mismatch

source [file join [file dirname [info script]] .. tcl trim.tcl]

if {$argc != 1} {
    puts stderr "usage: tclsh benches/trim_nominal.tcl RUN_LOG"
    exit 1
}
set found [figures::read [lindex $argv 0]]
set points [trim::points [figures::records $found {temp_c sum_ns ptat_ns}] 12]
lassign [trim::line $points 25 105] slope intercept

set channel [open [file join [file dirname [info script]] trim_nominal.txt] w]
puts $channel "# Transfer line of the typical die, codes against C, from the trim bench at"
puts $channel "# the typical corner, drawn core extracted. Written by 'make trim-nominal'."
puts $channel "slope = $slope"
puts $channel "intercept = $intercept"
close $channel
