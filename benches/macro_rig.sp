* whole macro between its PMIC-side drivers and loads
* The including deck sets the window code w0..w3 (0 or 1) and drives clk_src
* (8 MHz) and en_src.
.include ../spice/ducat_analog.spice
.include ../spice/ducat.spice

* The supply ramps up from zero in 1 us, so the macro starts from zero state
* with the sequencer holding it asleep, as after power-on.
Vsup vsup 0 PWL(0 0 1u {vdd})
Rsup vsup VDD 1

* 8 MHz reference clock, reset and enable, 1 ns edges through 100 ohm
Rclk clk_src clk 100
Vrst rst_src 0 PWL(0 0 200n 0 201n {vdd})
Rrst rst_src rst_n 100
Ren en_src en 100

* window pins strapped through 10k
Vw0 w0_src 0 {w0*vdd}
Rw0 w0_src window0 10k
Vw1 w1_src 0 {w1*vdd}
Rw1 w1_src window1 10k
Vw2 w2_src 0 {w2*vdd}
Rw2 w2_src window2 10k
Vw3 w3_src 0 {w3*vdd}
Rw3 w3_src window3 10k

Xmacro VDD 0 clk rst_n en window0 window1 window2 window3
+ tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6
+ tcode7 tcode8 tcode9 tcode10 tcode11 tcode12
+ pcode0 pcode1 pcode2 pcode3 pcode4 pcode5 pcode6 pcode7 pcode8 pcode9 ready error ducat

* PMIC register inputs
Xload_ready ready 0 0 VDD VDD ready_buf sky130_fd_sc_hd__buf_1
Xload_error error 0 0 VDD VDD error_buf sky130_fd_sc_hd__buf_1
Ctcode0 tcode0 0 5f
Ctcode1 tcode1 0 5f
Ctcode2 tcode2 0 5f
Ctcode3 tcode3 0 5f
Ctcode4 tcode4 0 5f
Ctcode5 tcode5 0 5f
Ctcode6 tcode6 0 5f
Ctcode7 tcode7 0 5f
Ctcode8 tcode8 0 5f
Ctcode9 tcode9 0 5f
Ctcode10 tcode10 0 5f
Ctcode11 tcode11 0 5f
Ctcode12 tcode12 0 5f
Cpcode0 pcode0 0 5f
Cpcode1 pcode1 0 5f
Cpcode2 pcode2 0 5f
Cpcode3 pcode3 0 5f
Cpcode4 pcode4 0 5f
Cpcode5 pcode5 0 5f
Cpcode6 pcode6 0 5f
Cpcode7 pcode7 0 5f
Cpcode8 pcode8 0 5f
Cpcode9 pcode9 0 5f
