# Process code of the ss, tt and ff sections at 27 C and 1.8 V
source [file join [file dirname [info script]] .. tcl process.tcl]
source [file join [file dirname [info script]] .. tcl files.tcl]

proc fail {message} {
    puts stderr "process bench failed: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file normalize $::env(SIGNOFF_DIR)]
set netlist [file normalize $::env(SIGNOFF_NETLIST)]

# inputs
if {[catch {
    set header [files::slurp $::env(SIGNOFF_HEADER)]
    set cells [files::slurp $netlist]
    set deck [files::slurp [file join $root benches procring.sp]]
} message]} {
    fail $message
}
if {![regexp -nocase {\.subckt\s+ducat_procring\M} $cells]} {
    fail "the netlist holds no ducat_procring"
}

# deck body without its title and .end
set body [lrange [split $deck \n] 1 end]
set body [lsearch -all -inline -not -regexp $body {(?i)^\s*\.end\s*$}]
set body [join $body \n]

# one run per section
cd $folder
foreach section {ss tt ff} {
    if {[catch {process::swap_header $header $section} swapped]} {
        fail $swapped
    }
    set path [file join $folder process_$section.sp]
    set channel [open $path w]
    puts $channel "* process ring, $section section, 27 C, 1.8 V"
    puts $channel $swapped
    puts $channel ".include \"$netlist\""
    puts $channel $body
    puts $channel ".end"
    close $channel

    set log [file join $folder process_$section.log]
    if {[catch {exec -ignorestderr ngspice -b $path >& $log} message]} {
        fail "ngspice failed on the $section section: $message (see $log)"
    }
    set text [files::slurp $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|simulation\(s\) aborted|timestep too small} $line]} {
            fail "ngspice reported '[string trim $line]' on the $section section (see $log)"
        }
    }
    if {[catch {process::figure [process::read_figures $text] freq_mhz} freq]} {
        fail "$section section: $freq (see $log)"
    }
    dict set frequency $section $freq
    dict set code $section [process::pcode $freq]
}

foreach section {ss tt ff} {
    puts [format "freq_%s_mhz = %.4f" $section [dict get $frequency $section]]
}
foreach section {ss tt ff} {
    puts [format "pcode_%s = %d" $section [dict get $code $section]]
}
puts [format "step_pct = %.3f" [process::step_pct [dict get $code ss] [dict get $code tt] [dict get $code ff]]]
