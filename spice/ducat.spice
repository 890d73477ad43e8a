* Ducat macro: analog side and sequencer

.subckt ducat VDD VSS clk rst_n en window0 window1 window2 window3
+ tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6
+ tcode7 tcode8 tcode9 tcode10 tcode11 tcode12
+ pcode0 pcode1 pcode2 pcode3 pcode4 pcode5 pcode6 pcode7 pcode8 pcode9
+ ready error

Xana VDD VSS sleep tring_en pring_en sum_clk ptat_clk proc_clk bias_ready ducat_analog

* The nets that cross from the analog side pass kit buffers, so that the
* bridges never load a ring or the comparator. The macro's own digital pins
* meet the bridges directly.
Xin_sum_clk sum_clk VSS VSS VDD VDD sum_clk_buf sky130_fd_sc_hd__buf_1
Xin_ptat_clk ptat_clk VSS VSS VDD VDD ptat_clk_buf sky130_fd_sc_hd__buf_1
Xin_proc_clk proc_clk VSS VSS VDD VDD proc_clk_buf sky130_fd_sc_hd__buf_1
Xin_bias_ready bias_ready VSS VSS VDD VDD bias_ready_buf sky130_fd_sc_hd__buf_1

* sequencer, co-simulated
* The first node of each vector is the most significant bit of the wrapper port.
Ain [clk rst_n en window3 window2 window1 window0
+ sum_clk_buf ptat_clk_buf proc_clk_buf bias_ready_buf]
+ [clk_d rst_n_d en_d window3_d window2_d window1_d window0_d
+ sum_clk_d ptat_clk_d proc_clk_d bias_ready_d] to_logic

Aseq [clk_d rst_n_d en_d window3_d window2_d window1_d window0_d
+ sum_clk_d ptat_clk_d proc_clk_d bias_ready_d]
+ [sleep_d tring_en_d pring_en_d ready_d error_d tcode12_d tcode11_d tcode10_d
+ tcode9_d tcode8_d tcode7_d tcode6_d tcode5_d tcode4_d tcode3_d tcode2_d
+ tcode1_d tcode0_d pcode9_d pcode8_d pcode7_d pcode6_d pcode5_d pcode4_d
+ pcode3_d pcode2_d pcode1_d pcode0_d] sequencer

Aout [sleep_d tring_en_d pring_en_d ready_d error_d tcode12_d tcode11_d
+ tcode10_d tcode9_d tcode8_d tcode7_d tcode6_d tcode5_d tcode4_d tcode3_d
+ tcode2_d tcode1_d tcode0_d pcode9_d pcode8_d pcode7_d pcode6_d pcode5_d
+ pcode4_d pcode3_d pcode2_d pcode1_d pcode0_d]
+ [sleep_dac tring_en_dac pring_en_dac ready error tcode12 tcode11 tcode10
+ tcode9 tcode8 tcode7 tcode6 tcode5 tcode4 tcode3 tcode2 tcode1 tcode0
+ pcode9 pcode8 pcode7 pcode6 pcode5 pcode4 pcode3 pcode2 pcode1 pcode0] to_analog

* power and ring controls into the analog side
Xout_sleep sleep_dac VSS VSS VDD VDD sleep sky130_fd_sc_hd__buf_2
Xout_tring_en tring_en_dac VSS VSS VDD VDD tring_en sky130_fd_sc_hd__buf_2
Xout_pring_en pring_en_dac VSS VSS VDD VDD pring_en sky130_fd_sc_hd__buf_2

* Both bridges take their levels from the supply parameter, so that the
* thresholds and the output swing follow the corner.
.model to_logic adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=100p fall_delay=100p)
.model to_analog dac_bridge (out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=300p t_fall=300p)
.model sequencer d_cosim (simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/ducat_seq.vvp"] delay=1n)

.ends ducat
