# Reset test of the sequencer in Icarus
source [file join [file dirname [info script]] .. tcl logic.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [logic::folder $root reset]
set sources [list [file join $root benches reset_tb.sv] [file join $root rtl ducat_seq.sv]]

cd $folder
if {[catch {logic::simulate $folder reset $sources} log]} {
    puts stderr "reset test failed: $log"
    exit 1
}
puts -nonewline $log
if {[catch {logic::count $log unknowns} message]} {
    puts stderr "reset test failed: $message"
    exit 1
}
