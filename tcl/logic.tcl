# Icarus runs of the sequencer benches and the counts they print

source [file join [file dirname [info script]] figures.tcl]
source [file join [file dirname [info script]] files.tcl]

namespace eval logic {}

# Value of the one figure "name = N" in a log, N a whole count
proc logic::count {text name} {
    set value [figures::single [figures::parse $text] $name]
    if {![regexp {^[0-9]+$} $value]} {
        error "$name is '$value', not a count"
    }
    scan $value %d number
    return $number
}

# Lines in which Icarus reports an error, a fatal or an assertion
proc logic::problems {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(ERROR|FATAL)\M|^\s*\S+:\d+: (error|syntax error)|Assertion failed} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Run folder of the sign-off, or build/NAME under the project when run by hand
proc logic::folder {root name} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build $name]
    }
    file mkdir $folder
    return $folder
}

# Compile the sources with iverilog, run vvp and return what it printed.
# Any compile or run error, and any error line in the log, is an error here.
proc logic::simulate {folder name sources} {
    set image [file join $folder $name.vvp]
    set log [file join $folder $name.log]
    file delete -force $image
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        error "iverilog failed: $message"
    }
    if {![file exists $image]} {
        error "iverilog wrote no $image"
    }
    set status [catch {exec vvp -n $image >& $log} message]
    set text [files::slurp $log]
    if {$status} {
        error "vvp failed: $message (see $log)"
    }
    set found [logic::problems $text]
    if {[llength $found]} {
        error "vvp reported '[lindex $found 0]' (see $log)"
    }
    return $text
}

# One bench: simulate in its run folder, print the log and check that it
# holds the count. Any failure ends the script with a non-zero status.
proc logic::run {root name what sources figure} {
    set folder [folder $root $name]
    cd $folder
    if {[catch {simulate $folder $name $sources} log]} {
        puts stderr "$what failed: $log"
        exit 1
    }
    puts -nonewline $log
    if {[catch {count $log $figure} message]} {
        puts stderr "$what failed: $message"
        exit 1
    }
}
