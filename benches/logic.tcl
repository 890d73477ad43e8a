# Self-checking sequencer bench around the real-number model, in Icarus
source [file join [file dirname [info script]] .. tcl logic.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [logic::folder $root logic]
set sources [lmap path {benches/logic_tb.sv model/ducat_model.sv rtl/ducat_seq.sv} {
    file join $root $path
}]

# the parameter sets beside the bench
set sources [linsert $sources 0 -I[file join $root benches]]

cd $folder
if {[catch {logic::simulate $folder logic $sources} log]} {
    puts stderr "logic bench failed: $log"
    exit 1
}
puts -nonewline $log
if {[catch {logic::count $log failures} message]} {
    puts stderr "logic bench failed: $message"
    exit 1
}
