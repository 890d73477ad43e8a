# Report of the locking run: each step's f_P/f_S and its deviation from the
# line through its neighbours, at every corner that ran

source [file join [file dirname [info script]] .. tcl lock.tcl]

if {$argc < 1} {
    puts stderr "usage: tclsh benches/lock.tcl RUN_FOLDER ..."
    exit 2
}
set folders {}
foreach run $argv {
    set found [glob -nocomplain -type d -directory [file join $run spec lock] *]
    if {![llength $found]} {
        puts stderr "no locking runs under $run"
        exit 1
    }
    lappend folders {*}$found
}

# runs by corner, from folder names such as tt_temp_20.0
set runs [dict create]
foreach folder [lsort $folders] {
    if {![regexp {^(.+)_temp_[-0-9.]+$} [file tail $folder] -> corner]} {
        puts stderr "not a step of the locking run: [file tail $folder]"
        exit 1
    }
    dict lappend runs $corner $folder
}

set status 0
dict for {corner folders} $runs {
    if {[catch {
        set steps [lmap folder $folders {lock::step [file join $folder run.log]}]
        set rows [lock::deviations $steps]
    } message]} {
        puts stderr "$corner: $message"
        set status 1
        continue
    }
    puts "$corner: f_P/f_S and its deviation from the line through the neighbouring steps"
    foreach row $rows {
        lassign $row temperature ratio deviation
        set shown [expr {$deviation eq "" ? "" : [format "%+8.4f %%" $deviation]}]
        puts [format "  %6.1f C  %.6f  %s" $temperature $ratio $shown]
    }
    if {[catch {lock::crossing $rows} crossing]} {
        puts "  $crossing"
    } else {
        puts [format "  f_P = f_S at %.2f C" $crossing]
    }
    set worst [lock::worst $rows]
    set verdict [expr {abs($worst) <= $lock::bound ? "within" : "beyond"}]
    puts [format "  worst deviation %+.4f %%, %s %.2f %%" $worst $verdict $lock::bound]
    if {$verdict eq "beyond"} {
        set status 1
    }
}
exit $status
