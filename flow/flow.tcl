# ducat_seq through the stock OpenROAD flow, timed at the slow and fast corners
source [file join [file dirname [info script]] .. tcl flow.tcl]
source [file join [file dirname [info script]] .. tcl files.tcl]

proc fail {message} {
    puts stderr "flow bench failed: $message"
    exit 1
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set folder [file normalize $::env(SIGNOFF_DIR)]
} else {
    set folder [file join $root build flow]
}
file mkdir $folder

# The flow's make skips steps whose results are newer than their inputs, so
# a run by hand starts from empty folders.
foreach name {results logs reports objects} {
    file delete -force [file join $folder $name]
}

# A CI run starts here under the project's make, whose jobserver and
# command-line variables would otherwise reach the flow's make.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain ::env($name)
}

# One thread, so that runs repeat and the transistor runs keep the other cores.
set make [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$folder NUM_CORES=1]

# flow variables
set names {RESULTS_DIR REPORTS_DIR LOG_DIR SLOW_LIB_FILES FAST_LIB_FILES OPENSTA_EXE}
if {[catch {exec {*}$make -s {*}[lmap name $names {string cat print- $name}] 2>@1} printed]} {
    fail "make could not print the flow's variables: $printed"
}
foreach name $names {
    if {[catch {flow::make_variable $printed $name} value]} {
        fail $value
    }
    set setting($name) $value
}

# synthesis to finish
set make_log [file join $folder make.log]
if {[catch {exec {*}$make finish >& $make_log}]} {
    set errors [lsearch -all -inline -regexp [split [files::slurp $make_log] \n] {(?i)error}]
    if {![llength $errors]} {
        set errors [list "make exited non-zero"]
    }
    fail "the flow stopped at '[lindex $errors 0]' (see $make_log)"
}

# routed timing, one corner at a time
set results $setting(RESULTS_DIR)
set timing [dict create]
foreach corner {slow fast} {
    set library $setting([string toupper $corner]_LIB_FILES)
    if {[llength $library] != 1} {
        fail "the $corner corner has [llength $library] Liberty files, where one is expected"
    }
    set ::env(TIMING_LIBERTY) $library
    set ::env(TIMING_NETLIST) [file join $results 6_final.v]
    set ::env(TIMING_SPEF) [file join $results 6_final.spef]
    set ::env(TIMING_SDC) [file join $root flow constraint.sdc]
    set log [file join $folder sta_$corner.log]
    if {[catch {exec $setting(OPENSTA_EXE) -no_init -no_splash -exit [file join $root flow sta.tcl] >& $log} message]} {
        fail "OpenSTA failed at the $corner corner (see $log)"
    }
    dict set timing $corner [files::slurp $log]
}

# routing and antenna checks
if {[catch {
    set route_log [files::slurp [file join $setting(LOG_DIR) 5_2_route.log]]
    set drc_report [files::slurp [file join $setting(REPORTS_DIR) 5_route_drc.rpt]]
} message]} {
    fail $message
}

if {[catch {
    set setup [flow::worst_slack $timing setup_slack_ns]
    set hold [flow::worst_slack $timing hold_slack_ns]
    set drc [flow::drc_count $route_log $drc_report]
    set antenna [flow::antenna_count $route_log]
} message]} {
    fail $message
}

foreach corner {slow fast} {
    set text [dict get $timing $corner]
    puts [format "setup_slack_%s_ns = %.4f" $corner [flow::figure $text setup_slack_ns]]
    puts [format "hold_slack_%s_ns = %.4f" $corner [flow::figure $text hold_slack_ns]]
}
puts "drc_violations = $drc"
puts "antenna_violations = $antenna"
puts [format "setup_slack_ns = %.4f" [lindex $setup 0]]
puts [format "hold_slack_ns = %.4f" [lindex $hold 0]]
puts "violations = [expr {$drc + $antenna}]"
