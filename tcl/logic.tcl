# Icarus runs of the sequencer benches and the counts they print

namespace eval logic {}

# Value of the one line "name = N" in a log, N a whole count
proc logic::count {text name} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$} $line -> key value] && $key eq $name} {
            lappend values $value
        }
    }
    if {![llength $values]} {
        error "no line '$name = N' was found"
    }
    if {[llength $values] > 1} {
        error "'$name' was printed [llength $values] times"
    }
    set value [lindex $values 0]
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
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        error "vvp failed: $message (see $log)"
    }
    set found [logic::problems $text]
    if {[llength $found]} {
        error "vvp reported '[lindex $found 0]' (see $log)"
    }
    return $text
}
