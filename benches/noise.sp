Ducat code noise estimate from the bias chain's .noise

* ngspice has no periodic noise analysis and its devices are silent in
* transient, so the code noise is an estimate. The rings stand stopped at
* their operating point, and each ring's input-referred current noise (core
* output copy, input diode and starving bias chain) is read at its pbias node,
* which carries the whole chain. A ring's frequency follows its current, so
* that noise over the current is the ring's relative frequency noise. The ten
* starving devices of each ring are left out. They are the chain's own sizes
* at its own current, and each sets a tenth of the period, so together they
* add about a tenth of a single device's variance.

* supply, awake through the headers
Vsup vsup 0 {vdd}
Rsup vsup VDD 1
Vawake awake 0 {vdd}
Xdriver awake 0 0 VDD VDD sleep sky130_fd_sc_hd__inv_2
Xheader VDD VDDA 0 sleep ducat_header
Xheader_p VDD VDDA_P 0 sleep ducat_header
Xheader_s VDD VDDA_S 0 sleep ducat_header
Xcore VDDA 0 sleep ip_ring is_ring ip_cmp iv_cmp ducat_core
Xready VDDA 0 ip_cmp iv_cmp sleep ready ducat_ready

* both rings, stopped until the frequency check at the end
Ven en 0 0
Vip ip_ring ip_in 0
Vis is_ring is_in 0
Xptat VDDA_P 0 ip_in en ptat_out ducat_ring
Xsum VDDA_S 0 is_in en sum_out ducat_ring
Xiso_p ptat_out 0 0 0 VDD VDD ptat_clk sky130_fd_sc_hd__lpflow_inputiso0p_1
Xiso_s sum_out 0 0 0 VDD VDD sum_clk sky130_fd_sc_hd__lpflow_inputiso0p_1

* test sources for the input-referred noise
Itest_p 0 ip_in dc 0 ac 1
Itest_s 0 is_in dc 0 ac 1

.csparam supply={vdd}

.control
set numdgt=6
set num_threads=1
save all
let bits = 12
let ip_a = 0
let is_a = 0
let frequency = 0
let relative_p = 0
let relative_s = 0
let sum_ns = 0
let ptat_ns = 0

* operating currents
op
let const.ip_a = i(vip)
let const.is_a = i(vis)
print const.ip_a const.is_a

* relative frequency noise of each ring, as a density in 1/sqrt(Hz)
noise v(xptat.pbias) itest_p dec 10 1 100meg
setplot noise1
let const.frequency = real(frequency)
let const.relative_p = inoise_spectrum / abs(const.ip_a)
noise v(xsum.pbias) itest_s dec 10 1 100meg
setplot noise3
let const.relative_s = inoise_spectrum / abs(const.is_a)

* ring periods, rings started from the same operating point
alter ven dc=$&supply
tran 1n 6u
let vhalf = supply / 2
meas tran sum_ns TRIG v(sum_clk) VAL=$&vhalf TD=2u RISE=1 TARG v(sum_clk) VAL=$&vhalf TD=2u RISE=5
meas tran ptat_ns TRIG v(ptat_clk) VAL=$&vhalf TD=2u RISE=1 TARG v(ptat_clk) VAL=$&vhalf TD=2u RISE=3
let const.sum_ns = sum_ns * 1e9 / 4
let const.ptat_ns = ptat_ns * 1e9 / 2
setplot const
let code = 2^bits * sum_ns / ptat_ns
let window_s = 2^bits * sum_ns * 1e-9
print sum_ns ptat_ns code window_s

* Counting over the window averages each ring's frequency, a sinc^2 weight
* on its noise. The rings' noise sources are taken as independent, which
* overstates the part of the core's noise that both copies share. The lower
* end of the integral is 1 Hz, because the 1/f noise below it drifts no
* faster than the readings of a monitor that is read once a second.
let x = pi * frequency * window_s
let weight = (sin(x) / x)^2
let density = (relative_p^2 + relative_s^2) * weight
let n = length(density)
let ratio_var = 0
let k = 1
while k lt n
  let ratio_var = ratio_var + 0.5 * (density[k] + density[k-1]) * (frequency[k] - frequency[k-1])
  let k = k + 1
end
let ratio_ppm = 1e6 * sqrt(ratio_var)
let sigma_code = sqrt(ratio_var) * code
print ratio_ppm sigma_code
.endc
.end
