# Writes benches/logic_corners.svh, the logic bench's slowest and fastest
# model parameter sets, from the model_params.svh files that the model bench
# wrote at ss_cold and at ff_hot

if {$argc != 2} {
    puts stderr "usage: tclsh benches/logic_corners.tcl SS_COLD_PARAMS FF_HOT_PARAMS"
    exit 1
}

# One parameter set as a macro body: TEMP_C first, then every override line
# of the file, each continued with a backslash but the last.
proc body {path temperature} {
    set channel [open $path r]
    set lines {}
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^\.[A-Z0-9_]+\(.*\),?$} $line]} {
            error "$path: not a parameter override: $line"
        }
        lappend lines [string trimright $line ,]
    }
    close $channel
    if {[llength $lines] == 0} {
        error "$path holds no parameter"
    }
    set lines [linsert $lines 0 ".TEMP_C($temperature)"]
    return "  [join $lines ", \\\n  "]"
}

lassign $argv slow fast
set text "// Model parameter sets for the logic bench's slowest and fastest rings
//
// Written by 'make logic-corners' from model_params.svh, which the model bench
// wrote in its run folders at ss_cold and at ff_hot, with TEMP_C moved to the
// end of the range where the rings run slowest (-40 C) or fastest (125 C).
// They are stimulus for the sequencer's bench only. The model bench never
// reads them and fits its own parameters from block runs on every run, so
// they are written again whenever the rings or the core change. Last written
// on [clock format [clock seconds] -format %Y-%m-%d -gmt 1].

// slowest rings: ss_cold, -40 C
`define DUCAT_SLOW_VDD 1.62
`define DUCAT_SLOW_SET \\
[body $slow -40.0]

// fastest rings: ff_hot, 125 C
`define DUCAT_FAST_VDD 1.98
`define DUCAT_FAST_SET \\
[body $fast 125.0]
"
set channel [open [file join [file dirname [info script]] logic_corners.svh] w]
puts -nonewline $channel $text
close $channel
