Process ring frequency and supply current
* The ring runs alone and drives its counter input: an isolation cell and a toggling flip-flop.

* supply
Vsup vsup 0 {vdd}
Rsup vsup VDD 2
* current probe for the ring alone
Vring VDD VDDA 0

* enable through a kit buffer
Ven enin 0 pulse(0 {vdd} 20n 200p 200p 10u 20u)
Ren enin enbuf 50
Xen enbuf VSS VSS VDD VDD en sky130_fd_sc_hd__buf_1
Vss VSS 0 0

Xring VDDA VSS en out ducat_procring

* counter input
Xiso out VSS VSS VSS VDD VDD clk sky130_fd_sc_hd__lpflow_inputiso0p_1
Xff clk qn VDD VSS VSS VDD VDD q sky130_fd_sc_hd__dfrtp_1
Xinv q VSS VSS VDD VDD qn sky130_fd_sc_hd__inv_1

.tran 50p 1.4u
.meas tran t_first when v(out)='vdd/2' rise=6
.meas tran t_last when v(out)='vdd/2' rise=22
.meas tran freq_mhz param='16 / (t_last - t_first) / 1e6'
.meas tran idd_avg avg i(Vring) from=0.5u to=1.4u
.meas tran idd_ua param='idd_avg * 1e6'
.end
