# Run every *.test file here in its own interpreter and fail on any failure

set folder [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $folder *.test]]
if {![llength $files]} {
    puts "no test files in $folder"
    exit 1
}

set passed 0
set failed 0
set broken {}
foreach file $files {
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken [file tail $file]
        continue
    }
    if {$skip > 0} {
        lappend broken "[file tail $file] (skipped $skip)"
    }
    incr passed $pass
    incr failed $fail
}

foreach name $broken {
    puts "did not finish cleanly: $name"
}
puts "unit: $passed passed, $failed failed"
exit [expr {$failed > 0 || [llength $broken] > 0}]
