* Ducat analog side: header, core, rings, bias-ready comparator and output isolation

.subckt ducat_analog VDD VSS sleep tring_en pring_en sum_clk ptat_clk proc_clk bias_ready

* switched supplies: one header for the core, the process ring and the
* comparator, and one for each temperature ring. On one shared header the
* rings pulled each other's periods through VDDA at their beat; on headers
* of their own they meet only through the supply pin and the core.
Xheader VDD VDDA VSS sleep ducat_header
Xheader_ptat VDD VDDA_P VSS sleep ducat_header
Xheader_sum VDD VDDA_S VSS sleep ducat_header

* bias
Xcore VDDA VSS sleep ip_ring is_ring ip_cmp iv_cmp ducat_core

* temperature rings, one layout used twice, each on its own header
Xptat VDDA_P VSS ip_ring tring_en ptat_out ducat_ring
Xsum VDDA_S VSS is_ring tring_en sum_out ducat_ring

* process ring
Xproc VDDA VSS pring_en proc_out ducat_procring

* bias ready
Xready VDDA VSS ip_cmp iv_cmp sleep ready_out ducat_ready

* Outputs cross into the always-on domain here. The isolation cells sit on VDD and
* hold every crossing net low while VDDA is collapsed, so nothing downstream floats.
Xiso_sum sum_out sleep VSS VSS VDD VDD sum_clk sky130_fd_sc_hd__lpflow_inputiso0p_1
Xiso_ptat ptat_out sleep VSS VSS VDD VDD ptat_clk sky130_fd_sc_hd__lpflow_inputiso0p_1
Xiso_proc proc_out sleep VSS VSS VDD VDD proc_clk sky130_fd_sc_hd__lpflow_inputiso0p_1
Xiso_ready ready_out sleep VSS VSS VDD VDD bias_ready sky130_fd_sc_hd__lpflow_inputiso0p_1

.ends ducat_analog
