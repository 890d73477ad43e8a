* ducat_analog between its drivers and the sequencer's input buffers
* The including deck sets asleep (1 to start asleep, 0 to start awake at the
* operating point) and the phase times t_wake, t_sleep, t_tring_on,
* t_tring_off, t_pring_on and t_pring_off (a time past the run keeps a level).
.include ../spice/ducat_analog.spice

* supply and its source impedance, with an ammeter on the macro pin
Vsup vsup 0 {vdd}
Rsup vsup VDD 1
Vmacro VDD VDDM 0

* control inputs with 1 ns edges through 1 kohm, the ring enable through a
* kit buffer on VDD. Sleep and the process-ring enable hold still through
* most runs, and buffers there only added devices to every time step.
Vsleep sleep_src 0 PWL(0 {asleep*vdd} {t_wake} {asleep*vdd} {t_wake+1n} 0 {t_sleep} 0 {t_sleep+1n} {vdd})
Rsleep sleep_src sleep 1k
Vtring tring_src 0 PWL(0 0 {t_tring_on} 0 {t_tring_on+1n} {vdd} {t_tring_off} {vdd} {t_tring_off+1n} 0)
Rtring tring_src tring_in 1k
Xtring tring_in 0 0 VDD VDD tring_en sky130_fd_sc_hd__buf_2
Vpring pring_src 0 PWL(0 0 {t_pring_on} 0 {t_pring_on+1n} {vdd} {t_pring_off} {vdd} {t_pring_off+1n} 0)
Rpring pring_src pring_en 1k

Xdut VDDM 0 sleep tring_en pring_en sum_clk ptat_clk proc_clk bias_ready ducat_analog

* The macro netlist takes each output into a kit buffer, and so does the rig.
* Flip-flops here took a quarter of a trim run, and buffers in their place
* moved the ring periods by at most 0.005 % at tt, because the isolation
* cells sit outside the rings.
Xload_sum sum_clk 0 0 VDD VDD sum_buf sky130_fd_sc_hd__buf_1
Xload_ptat ptat_clk 0 0 VDD VDD ptat_buf sky130_fd_sc_hd__buf_1
Xload_proc proc_clk 0 0 VDD VDD proc_buf sky130_fd_sc_hd__buf_1
Xload_ready bias_ready 0 0 VDD VDD ready_buf sky130_fd_sc_hd__buf_1
