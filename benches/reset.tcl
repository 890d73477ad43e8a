# Reset test of the sequencer in Icarus
source [file join [file dirname [info script]] .. tcl logic.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set sources [list [file join $root benches reset_tb.sv] [file join $root rtl ducat_seq.sv]]

logic::run $root reset "reset test" $sources unknowns
