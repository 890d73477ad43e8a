# Convergence report of the trim bench: codes at refine 1 against refine 2

source [file join [file dirname [info script]] .. tcl convergence.tcl]

if {$argc != 1} {
    puts stderr "usage: tclsh benches/convergence.tcl RUN_FOLDER"
    exit 1
}
set folder [file join [lindex $argv 0] spec trim]

foreach corner {tt ss_cold} {
    set base [convergence::points [file join $folder ${corner}_refine_1.0 run.log]]
    set refined [convergence::points [file join $folder ${corner}_refine_2.0 run.log]]
    lassign [convergence::compare $base $refined] rows worst
    puts "$corner: code at refine 1 and 2, difference in percent"
    foreach point $base row $rows {
        lassign $point temperature code
        puts [format "  %6.1f C  %9.3f  %9.3f  %+8.4f" $temperature $code \
            [trim::at $refined $temperature] [lindex $row 1]]
    }
    puts "${corner}_worst_pct = [format %.4f $worst]"
    puts [format "  residual %.3f C at refine 1, %.3f C at refine 2" \
        [trim::residual $base 25 105] [trim::residual $refined 25 105]]
}
