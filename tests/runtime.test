# Run-minutes from run folder times

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl runtime.tcl]

# File times can't be kept in git, so each case is laid out here with the
# times it needs, in a fresh folder under build/.
set scratch [file join [file dirname [file normalize [info script]]] .. build tests runtime]
file mkdir $scratch
configure -tmpdir $scratch
set base 1700000000

proc run_folder {root path start end {logs {run.log}}} {
    set folder [file join $root {*}$path]
    file mkdir $folder
    foreach {name when} [list cells.spice $start run.sp $start run.log.cmd $start] {
        close [open [file join $folder $name] w]
        file mtime [file join $folder $name] $when
    }
    foreach name $logs {
        close [open [file join $folder $name] w]
        file mtime [file join $folder $name] $end
    }
    return $folder
}

proc fresh {name} {
    set root [file join [temporaryDirectory] $name]
    file delete -force $root
    file mkdir $root
    return $root
}

test runtime-1 {a run of 90 s with its post script 30 s later is two minutes} -body {
    set root [fresh one]
    set folder [run_folder $root {ducat spec trim tt} $base [expr {$base + 90}]]
    close [open [file join $folder post.log] w]
    file mtime [file join $folder post.log] [expr {$base + 120}]
    lindex [runtime::tally $root] 0
} -result 2.0

test runtime-2 {two runs add up, the longer one first} -body {
    set root [fresh two_long_first]
    run_folder $root {ducat spec trim tt} $base [expr {$base + 600}]
    run_folder $root {ducat spec wake tt} [expr {$base + 10}] [expr {$base + 70}]
    runtime::tally $root
} -result {11.0 {{ducat/trim 10.0 1} {ducat/wake 1.0 1}}}

test runtime-3 {two runs add up, the longer one last} -body {
    set root [fresh two_long_last]
    run_folder $root {ducat spec trim tt} [expr {$base + 10}] [expr {$base + 70}]
    run_folder $root {ducat spec wake tt} $base [expr {$base + 600}]
    runtime::tally $root
} -result {11.0 {{ducat/wake 10.0 1} {ducat/trim 1.0 1}}}

test runtime-4 {overlapping runs count in full, not as wall time} -body {
    set root [fresh overlap]
    run_folder $root {ducat spec trim tt} $base [expr {$base + 120}]
    run_folder $root {ducat spec trim ss_cold} $base [expr {$base + 120}]
    lindex [runtime::tally $root] 0
} -result 4.0

test runtime-5 {a fault's own signoff run is counted by its run folders, not its log} -body {
    set root [fresh fault]
    set outer [file join $root ducat faults startup_never_on]
    file mkdir $outer
    close [open [file join $outer run.log] w]
    file mtime [file join $outer run.log] [expr {$base + 6000}]
    run_folder $root {ducat faults startup_never_on run spec startup tt} $base [expr {$base + 60}]
    runtime::tally $root
} -result {1.0 {{ducat/startup 1.0 1}}}

test runtime-6 {a command bench's own files mark its end} -body {
    set root [fresh command]
    set folder [run_folder $root {ducat spec model tt} $base [expr {$base + 60}] {command.log}]
    file mkdir [file join $folder ring]
    close [open [file join $folder ring deck.log] w]
    file mtime [file join $folder ring deck.log] [expr {$base + 180}]
    lindex [runtime::tally $root] 0
} -result 3.0

test runtime-7 {an empty build tree is an error} -body {
    runtime::tally [fresh empty]
} -returnCodes error -match glob -result {no run folder under *}

test runtime-8 {a missing build tree is an error} -body {
    runtime::tally [file join [temporaryDirectory] no_such_folder]
} -returnCodes error -match glob -result {no signoff output at *}

test runtime-9 {a folder whose log is older than its netlist is garbled} -body {
    set root [fresh backwards]
    set folder [file join $root ducat spec trim tt]
    file mkdir $folder
    foreach {name when} [list cells.spice $base run.log [expr {$base - 60}]] {
        close [open [file join $folder $name] w]
        file mtime [file join $folder $name] $when
    }
    runtime::tally $root
} -returnCodes error -match glob -result {*ends before it starts}

test runtime-10 {a run that left only its netlist is an error} -body {
    set root [fresh unstarted]
    file mkdir [file join $root ducat spec trim tt]
    close [open [file join $root ducat spec trim tt cells.spice] w]
    runtime::tally $root
} -returnCodes error -match glob -result {*holds nothing but its netlist}

test runtime-11 {the command line fails on a missing tree} -body {
    set script [file join [file dirname [file normalize [info script]]] .. benches run_minutes.tcl]
    exec [info nameofexecutable] $script [file join [temporaryDirectory] no_such_folder]
} -returnCodes error -match glob -result {run-minutes not counted: no signoff output at *}

file delete -force $scratch
cleanupTests
