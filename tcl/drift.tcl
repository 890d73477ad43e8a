# Worst drift between the halves of the ring records over a whole run

source [file join [file dirname [info script]] figures.tcl]

namespace eval drift {}

# {worst where} over the post logs of one bench's runs in a spec folder
proc drift::worst {spec bench} {
    set folders [lsort [glob -nocomplain -type d -directory [file join $spec $bench] *]]
    if {![llength $folders]} {
        error "no runs of the $bench bench under $spec"
    }
    set worst -1.0
    set where ""
    foreach folder $folders {
        set found [figures::read [file join $folder post.log]]
        set value [figures::single $found worst_drift_pct]
        if {$value < 0} {
            error "negative drift $value % in [file tail $folder]"
        }
        if {$value > $worst} {
            set worst $value
            set where [file tail $folder]
        }
    }
    return [list $worst $where]
}
