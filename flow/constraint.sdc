# ducat_seq timing

current_design ducat_seq

# clocks
# The ring clocks are constrained well above the fastest that the rings run,
# at ff_hot and 125 C: 8.6 MHz for the PTAT ring on its 2:1 copy, 6.2 MHz for
# the sum ring and 54 MHz for the process ring.
create_clock -name clk -period 125.0 [get_ports clk]
create_clock -name sum_clk -period 50.0 [get_ports sum_clk]
create_clock -name ptat_clk -period 50.0 [get_ports ptat_clk]
create_clock -name proc_clk -period 10.0 [get_ports proc_clk]

# Every crossing between the four clocks goes through a two-flop
# synchroniser, or through arm, which only changes while the rings are stopped.
set_clock_groups -asynchronous \
    -group [get_clocks clk] \
    -group [get_clocks sum_clk] \
    -group [get_clocks ptat_clk] \
    -group [get_clocks proc_clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs
# en, rst_n and bias_ready arrive at any time and land on synchronisers or on
# flops that wait for the en synchroniser, and window is only sampled two clk
# periods after en rises. Their input delay only bounds the wire to the first
# flop to a fifth of the clk period.
set clk_inputs [get_ports {rst_n en window[*] bias_ready}]
set_input_delay 25.0 -clock clk $clk_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# outputs
# The codes and flags are read by firmware after ready, and sleep and the ring
# enables act on the analog side, so a fifth of the clk period is ample.
set_output_delay 25.0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]
