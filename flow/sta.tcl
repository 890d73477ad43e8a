# Routed ducat_seq at one library corner, for OpenSTA

foreach name {TIMING_LIBERTY TIMING_NETLIST TIMING_SPEF TIMING_SDC} {
    if {![info exists ::env($name)] || ![file readable $::env($name)]} {
        puts stderr "sta: $name does not name a readable file"
        exit 1
    }
}

if {[catch {
    read_liberty $::env(TIMING_LIBERTY)
    read_verilog $::env(TIMING_NETLIST)
    link_design ducat_seq
    read_sdc $::env(TIMING_SDC)
    set_propagated_clock [all_clocks]
    set_timing_derate -early 0.95
    set_timing_derate -late 1.05
    read_spef $::env(TIMING_SPEF)
} message]} {
    puts stderr "sta: $message"
    exit 1
}

# paths for the log
report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout}

# figures
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
