# Self-checking sequencer bench around the real-number model, in Icarus
source [file join [file dirname [info script]] .. tcl logic.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set sources [lmap path {benches/logic_tb.sv model/ducat_model.sv rtl/ducat_seq.sv} {
    file join $root $path
}]

# the parameter sets beside the bench
set sources [linsert $sources 0 -I[file join $root benches]]

logic::run $root logic "logic bench" $sources failures
