# Datasheet curves as CSV, from the logs of one whole signoff run
#
#   tclsh doc/plots/data.tcl RUN OUT
#
# RUN is a run's spec folder (build/signoff/ducat/spec after make signoff),
# OUT the folder for the CSV files. A missing log or figure stops the script.
source [file join [file dirname [info script]] .. .. tcl trim.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh doc/plots/data.tcl RUN OUT"
    exit 2
}
lassign $argv run out
file mkdir $out

proc write_csv {path header rows} {
    set channel [open $path w]
    puts $channel [join $header ,]
    foreach row $rows {
        puts $channel [join $row ,]
    }
    close $channel
}

# code and residual against temperature
foreach corner {tt ss_cold ff_hot} {
    set found [figures::read [file join $run trim $corner run.log]]
    set records [figures::records $found {temp_c sum_ns ptat_ns}]
    set points [trim::points $records 12]
    lassign [trim::line $points 25 105] slope intercept
    set rows {}
    foreach point $points {
        lassign $point temperature code
        set residual [expr {($code - ($intercept + $slope * $temperature)) / $slope}]
        lappend rows [list [format %g $temperature] [format %.3f $code] [format %.4f $residual]]
    }
    write_csv [file join $out trim_$corner.csv] {temp_c code residual_c} $rows
}

# code against supply at 27 C, in C at the slope of the 25 and 105 C points
foreach corner {tt ss_cold ff_hot} {
    set found [figures::read [file join $run supply ${corner}_temp_27 run.log]]
    set records [figures::records $found {vdd_v temp_c sum_ns ptat_ns}]
    set slope_points {}
    set sweep {}
    foreach record $records {
        set code [trim::code [dict get $record sum_ns] [dict get $record ptat_ns] 12]
        if {[dict get $record temp_c] == 27} {
            lappend sweep [list [dict get $record vdd_v] $code]
        } else {
            lappend slope_points [list [dict get $record temp_c] $code]
        }
    }
    set slope [lindex [trim::line $slope_points 25 105] 0]
    set nominal {}
    foreach point $sweep {
        if {abs([lindex $point 0] - 1.8) < 1e-6} {
            set nominal [lindex $point 1]
        }
    }
    if {$nominal eq ""} {
        error "no 1.8 V point in the supply sweep at $corner"
    }
    set rows {}
    foreach point [lsort -real -index 0 $sweep] {
        lassign $point supply code
        lappend rows [list [format %g $supply] [format %.3f $code] \
            [format %.4f [expr {($code - $nominal) / $slope}]]]
    }
    write_csv [file join $out supply_$corner.csv] {vdd_v code shift_c} $rows
}

# process code of the three sections
set found [figures::read [file join $run process tt command.log]]
set rows {}
foreach section {ss tt ff} {
    lappend rows [list $section [figures::single $found freq_${section}_mhz] \
        [figures::single $found pcode_$section]]
}
write_csv [file join $out process.csv] {section freq_mhz pcode} $rows

# first wake at tt, -40 C, from the wake bench's waveform
set path [file join $run wake tt_temp_-40 wake_wave.txt]
if {![file readable $path]} {
    error "no waveform at $path"
}
set channel [open $path r]
set rows {}
while {[gets $channel line] >= 0} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != 8} {
        error "unexpected waveform line: $line"
    }
    lassign $fields time en - sleep - vdda - ready
    if {$time > 2.8e-6 && $time < 4.8e-6} {
        lappend rows [list [format %.4f [expr {$time * 1e6}]] $en $sleep $vdda $ready]
    }
}
close $channel
if {![llength $rows]} {
    error "the waveform at $path holds no point of the first wake"
}
write_csv [file join $out wake.csv] {time_us en sleep vdda bias_ready} $rows
# conversion time and analog energy against window at tt, 27 C. The
# sequencer spends 2 clk periods on the bias-ready synchroniser, 32 on
# settling, 3 on the window's return to clk, 66 on the process gate and 3 on
# its return, and the PTAT gate closes two PTAT periods after the window.
set clock_us 0.125
set found [figures::read [file join $run trim tt run.log]]
set records [figures::records $found {temp_c sum_ns ptat_ns}]
set sum_us ""
foreach record $records {
    if {[dict get $record temp_c] == 25} {
        set sum_us [expr {[dict get $record sum_ns] / 1000.0}]
        set ptat_us [expr {[dict get $record ptat_ns] / 1000.0}]
    }
}
if {$sum_us eq ""} {
    error "no 25 C point in the typical trim run"
}
set ready_us [figures::single [figures::read [file join $run wake tt_temp_-40 run.log]] first_us]
set active [figures::read [file join $run active tt run.log]]
set temperature_ua [figures::single $active idd_temp_ua]
set process_ua [figures::single $active idd_proc_ua]
set rows {}
for {set window 4} {$window <= 12} {incr window} {
    set temperature_us [expr {$ready_us + 34 * $clock_us + (2 ** $window) * $sum_us \
        + 2 * $ptat_us + 3 * $clock_us}]
    set process_us [expr {69 * $clock_us}]
    set energy_nj [expr {1.8 * ($temperature_ua * $temperature_us + $process_ua * $process_us) / 1000.0}]
    lappend rows [list $window [format %.1f [expr {$temperature_us + $process_us}]] [format %.2f $energy_nj]]
}
write_csv [file join $out window.csv] {window conversion_us energy_nj} $rows
puts "curves written to $out"
