# Real-number model against transistors on the temperature code at 27 C
source [file join [file dirname [info script]] .. tcl model.tcl]
source [file join [file dirname [info script]] .. tcl files.tcl]

proc fail {message} {
    puts stderr "model bench failed: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file normalize $::env(SIGNOFF_DIR)]
set netlist [file normalize $::env(SIGNOFF_NETLIST)]
if {[catch {
    set supply_ref [model::number $::env(SIGNOFF_VDD) SIGNOFF_VDD]
    set temp_ref [model::number $::env(SIGNOFF_TEMP) SIGNOFF_TEMP]
    set header [files::slurp $::env(SIGNOFF_HEADER)]
    set cells [files::slurp $netlist]
} message]} {
    fail $message
}
foreach cell {ducat_header ducat_core ducat_ring ducat_procring ducat_ready} {
    if {![regexp -nocase "\\.subckt\\s+$cell\\M" $cells]} {
        fail "the netlist holds no $cell"
    }
}
cd $folder

# Deck from a template under benches/, with its points filled in
proc deck {name title fills} {
    global root header netlist folder
    set text [files::slurp [file join $root benches $name.sp]]
    set lines [lrange [split $text \n] 1 end]
    set lines [lsearch -all -inline -not -regexp $lines {(?i)^\s*\.end\s*$}]
    set body [string map $fills [join $lines \n]]
    if {[regexp {@[A-Z]+@} $body token]} {
        error "$name.sp keeps the unfilled $token"
    }
    set path [file join $folder $name.sp]
    files::spit $path "* $title\n$header\n.include \"$netlist\"\n$body\n.end\n"
    return $path
}

proc simulate {name title fills} {
    global folder
    if {[catch {deck $name $title $fills} path]} {
        fail $path
    }
    set log [file join $folder $name.log]
    if {[catch {exec -ignorestderr ngspice -b $path >& $log} message]} {
        fail "ngspice failed on $name: $message (see $log)"
    }
    # A measure that finds too few edges is expected before a longer retry,
    # and the deck itself stops on one that is still short after the retries.
    set text [files::slurp $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error:\s*measure\s.*out of interval} $line]} continue
        if {[regexp -nocase {^\s*(error|fatal)\M|simulation\(s\) aborted|timestep too small} $line]} {
            fail "ngspice reported '[string trim $line]' on $name (see $log)"
        }
    }
    return $text
}

proc spice_values {numbers} {
    join [lmap value $numbers {format (%.10g) $value}] " "
}

proc records {text tag} {
    if {[catch {model::records $text $tag} found]} {
        fail $found
    }
    return $found
}

# Fit points: five temperatures at the corner's supply, for the fits and the
# slope, and the supply range at the reference temperature.
set temps [lsort -real -unique [list -40 25 $temp_ref 105 125]]
set supplies [lsort -real -unique [list 1.62 1.8 1.98 $supply_ref]]
set point_temps {}
set point_supplies {}
foreach temp $temps {
    lappend point_temps $temp
    lappend point_supplies $supply_ref
}
foreach supply $supplies {
    if {abs($supply - $supply_ref) < 1e-4} continue
    lappend point_temps $temp_ref
    lappend point_supplies $supply
}

# Wake and process ring need only the ends and the reference temperature.
set short_temps {}
set short_supplies {}
foreach temp $point_temps supply $point_supplies {
    if {$temp > -40 && $temp < 125 && abs($temp - $temp_ref) >= 1e-3} continue
    lappend short_temps $temp
    lappend short_supplies $supply
}
set rig [file join $root benches analog_rig.sp]

# core
set text [simulate model_core "core currents" [list @TEMPS@ [spice_values $point_temps] @SUPPLIES@ [spice_values $point_supplies]]]
set cores [records $text core]
if {[llength $cores] != [llength $point_temps]} {
    fail "[llength $cores] core records for [llength $point_temps] points"
}

# rings at each point's own two currents
set ring_temps {}
set ring_supplies {}
set ring_currents {}
foreach record $cores {
    foreach current [list [dict get $record ip_ring] [dict get $record is_ring]] {
        lappend ring_temps [dict get $record temp]
        lappend ring_supplies [dict get $record supply]
        lappend ring_currents $current
    }
}
set text [simulate model_ring "temperature ring" [list @TEMPS@ [spice_values $ring_temps] @SUPPLIES@ [spice_values $ring_supplies] @CURRENTS@ [spice_values $ring_currents]]]
set rings [records $text ring]

# process ring and wake
set fills [list @TEMPS@ [spice_values $short_temps] @SUPPLIES@ [spice_values $short_supplies]]
set procrings [records [simulate model_procring "process ring" $fills] procring]
set wakes [records [simulate model_wake "wake delay" [concat $fills [list @RIG@ "\"$rig\""]]] wake]

# transistor code of ducat_analog
set text [simulate model_analog "ducat_analog at $temp_ref C" [list @RIG@ "\"$rig\"" @TEMP@ $temp_ref]]
set analog [lindex [records $text analog] 0]

if {[catch {
    set parameters [model::fit $cores $rings $procrings $wakes $temp_ref $supply_ref]
    set transistor_code [model::code [dict get $analog sum_ns] [dict get $analog ptat_ns]]
    set block_code [model::block_code $cores $rings $temp_ref $supply_ref]

    # The slope comes from the block runs at 25 and 105 C: each ring on
    # transistors at the core's own currents at that temperature.
    set slope [model::slope 25 [model::block_code $cores $rings 25 $supply_ref] \
                   105 [model::block_code $cores $rings 105 $supply_ref]]
    set ends {}
    foreach temp {-40 125} {
        lassign [model::ring_pair $cores $rings $temp $supply_ref] ptat sum
        set proc [dict get [model::at $procrings $temp $supply_ref] freq]
        lappend ends $temp $sum $ptat $proc
    }
    set overrides [model::overrides $parameters]
} message]} {
    fail $message
}

# one conversion of the model at window 12
files::spit [file join $folder model_params.svh] "$overrides\n"
files::spit [file join $folder model_top.sv] [string map [list @TEMP@ $temp_ref @VDD@ $supply_ref] {`timescale 1ns/1ps

module model_top;
  logic clk = 1'b0, rst_n = 1'b0, en = 1'b0;
  logic sleep, tring_en, pring_en, sum_clk, ptat_clk, proc_clk, bias_ready;
  logic [12:0] tcode;
  logic [9:0] pcode;
  logic ready, error;
  real vdd = @VDD@;
  real vss = 0.0;

  ducat_model #(
    .TEMP_C(@TEMP@),
`include "model_params.svh"
  ) analog (
    .VDD(vdd), .VSS(vss), .sleep, .tring_en, .pring_en,
    .sum_clk, .ptat_clk, .proc_clk, .bias_ready
  );

  ducat_seq sequencer (
    .clk, .rst_n, .en, .window(4'd12),
    .sum_clk, .ptat_clk, .proc_clk, .bias_ready,
    .tcode, .pcode, .ready, .error,
    .sleep, .tring_en, .pring_en
  );

  always #62.5 clk = ~clk;

  // The time-out of the window is 2^15 + 64 clk periods, so 40000 are enough.
  initial begin
    repeat (4) @(posedge clk);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    en = 1'b1;
    repeat (40000) begin
      @(posedge clk);
      if (ready || error) break;
    end
    $display("tcode = %0d", tcode);
    $display("pcode = %0d", pcode);
    $display("ready = %0d", ready);
    $display("error = %0d", error);
    $display("model_f_sum_hz = %.6e", analog.f_sum_hz);
    $display("model_f_ptat_hz = %.6e", analog.f_ptat_hz);
    $display("model_f_proc_hz = %.6e", analog.f_proc_hz);
    $finish;
  end
endmodule
}]
set log [file join $folder model_run.log]
if {[catch {
    exec iverilog -g2012 -I $folder -o [file join $folder model.vvp] \
        [file join $root model ducat_model.sv] [file join $root rtl ducat_seq.sv] \
        [file join $folder model_top.sv] >& [file join $folder model_build.log]
} message]} {
    fail "iverilog failed: $message (see [file join $folder model_build.log])"
}
if {[catch {exec vvp -n [file join $folder model.vvp] >& $log} message]} {
    fail "the model run failed: $message (see $log)"
}
set text [files::slurp $log]
if {[catch {
    if {![regexp -line {^\s*ready\s*=\s*1\s*$} $text]} {
        error "the model's conversion did not finish with ready"
    }
    set model_code [model::tcode $text]
    set error_c [model::error_c $model_code $transistor_code $slope]
} message]} {
    fail "$message (see $log)"
}

# parameters
dict for {name value} $parameters {
    puts [format "%s = %.8g" [string tolower $name] $value]
}
foreach {temp sum ptat proc} $ends {
    set suffix [expr {$temp < 0 ? "n[expr {-int($temp)}]" : int($temp)}]
    puts [format "f_sum_hz_%s = %.6g" $suffix $sum]
    puts [format "f_ptat_hz_%s = %.6g" $suffix $ptat]
    puts [format "f_proc_hz_%s = %.6g" $suffix $proc]
}
foreach line [split $text \n] {
    if {[regexp {^model_(\w+)\s*=\s*(\S+)} $line -> name value]} {
        puts "${name} = $value"
    }
}
puts [format "drift_pct = %.4f" [dict get $analog drift_pct]]
puts [format "block_code = %.2f" $block_code]

# agreement
puts "model_code = $model_code"
puts [format "transistor_code = %.2f" $transistor_code]
puts [format "slope_code_per_c = %.4f" $slope]
puts [format "error_c = %.4f" $error_c]
