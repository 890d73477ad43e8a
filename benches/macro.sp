Ducat macro bench: wake, one conversion at window 6, and back to sleep

* done is 1 only when ready rose with error low, the measured ring ratio lies
* in 0.6 to 1.4 and agrees between the two halves of the window within 0.2 %,
* tcode is within 2 of 64 f_P/f_S, pcode is within 2 of 8 us times the
* process-ring frequency, and the macro is asleep at the end.
* The slow cold corner raises ready about 40 us into the run. The run stops
* 1 us after ready rises, or at 60 us.
.param t_en_rise=3u w0=0 w1=1 w2=1 w3=0
.csparam vdd_half={vdd/2}
.include macro_rig.sp
Vclk clk_src 0 PULSE(0 {vdd} 20n 1n 1n 61.5n 125n)
Ven en_src 0 PWL(0 0 {t_en_rise} 0 {t_en_rise+1n} {vdd})

.control
set numdgt=10
save vsup ready error xmacro.sleep xmacro.tring_en xmacro.pring_en xmacro.sum_clk xmacro.ptat_clk xmacro.proc_clk
+ tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6 tcode7 tcode8 tcode9 tcode10 tcode11 tcode12
+ pcode0 pcode1 pcode2 pcode3 pcode4 pcode5 pcode6 pcode7 pcode8 pcode9
stop when v(ready) > $&vdd_half
tran 2n 60u
let t_stop = time[length(time) - 1]
if t_stop lt 59u
  let t_end = t_stop + 1u
  delete all
  stop when time > $&t_end
  resume
end
let vhalf = 0.5 * v(vsup)[length(time) - 1]
let last = length(time) - 1

* The window counter opens on the sum ring's first rise after tring_en and
* closes 64 periods later. Each half of the window is timed on both rings,
* the PTAT ring over the whole periods that fit inside that half.
let t_on = 0
let t_pon = 0
let t_ready = 0
let s_start = 0
let s_mid = 0
let s_end = 0
let t_proc = 0
meas tran t_on WHEN v(xmacro.tring_en)=$&vhalf RISE=1
meas tran t_pon WHEN v(xmacro.pring_en)=$&vhalf RISE=1
meas tran s_start WHEN v(xmacro.sum_clk)=$&vhalf TD=$&t_on RISE=1
meas tran s_mid WHEN v(xmacro.sum_clk)=$&vhalf TD=$&t_on RISE=33
meas tran s_end WHEN v(xmacro.sum_clk)=$&vhalf TD=$&t_on RISE=65
let td_proc = t_pon + 0.3u
meas tran t_proc TRIG v(xmacro.proc_clk) VAL=$&vhalf TD=$&td_proc RISE=1 TARG v(xmacro.proc_clk) VAL=$&vhalf TD=$&td_proc RISE=97
meas tran t_ready WHEN v(ready)=$&vhalf RISE=1
meas tran error_max MAX v(error)

let f_sum_mhz = 0
let f_ptat_mhz = 0
let f_proc_mhz = 0
let ratio = 0
let ratio_first = 0
let ratio_second = 0
let drift_pct = 100
if t_on gt 0 and s_start gt t_on and s_mid gt s_start and s_end gt s_mid
  * The first PTAT period sets how many whole periods fit, with one to spare.
  let p_start = 0
  let p_next = 0
  let p_mid = 0
  meas tran p_start WHEN v(xmacro.ptat_clk)=$&vhalf TD=$&s_start RISE=1
  meas tran p_next WHEN v(xmacro.ptat_clk)=$&vhalf TD=$&s_start RISE=2
  meas tran p_mid WHEN v(xmacro.ptat_clk)=$&vhalf TD=$&s_mid RISE=1
  if p_start gt 0 and p_next gt p_start and p_mid gt 0
    let rough = p_next - p_start
    let n_all = floor((s_end - p_start) / rough) - 1
    let n_first = floor((s_mid - p_start) / rough) - 1
    let n_second = floor((s_end - p_mid) / rough) - 1
    let rise_all = n_all + 1
    let rise_first = n_first + 1
    let rise_second = n_second + 1
    let t_all = 0
    let t_first = 0
    let t_second = 0
    meas tran t_all TRIG v(xmacro.ptat_clk) VAL=$&vhalf TD=$&s_start RISE=1 TARG v(xmacro.ptat_clk) VAL=$&vhalf TD=$&s_start RISE=$&rise_all
    meas tran t_first TRIG v(xmacro.ptat_clk) VAL=$&vhalf TD=$&s_start RISE=1 TARG v(xmacro.ptat_clk) VAL=$&vhalf TD=$&s_start RISE=$&rise_first
    meas tran t_second TRIG v(xmacro.ptat_clk) VAL=$&vhalf TD=$&s_mid RISE=1 TARG v(xmacro.ptat_clk) VAL=$&vhalf TD=$&s_mid RISE=$&rise_second
    if t_all gt 0 and t_first gt 0 and t_second gt 0
      let f_sum_mhz = 64 / (s_end - s_start) / 1e6
      let f_ptat_mhz = n_all / t_all / 1e6
      let ratio = f_ptat_mhz / f_sum_mhz
      let ratio_first = (n_first / t_first) / (32 / (s_mid - s_start))
      let ratio_second = (n_second / t_second) / (32 / (s_end - s_mid))
      let drift_pct = 200 * abs(ratio_second - ratio_first) / (ratio_second + ratio_first)
    end
  end
end
if t_pon gt 0 and t_proc gt 0
  let f_proc_mhz = 96 / t_proc / 1e6
end

* codes at the end of the run
let tcode = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12
  if v(tcode$bit)[last] gt vhalf
    let tcode = tcode + 2^$bit
  end
end
let pcode = 0
foreach bit 0 1 2 3 4 5 6 7 8 9
  if v(pcode$bit)[last] gt vhalf
    let pcode = pcode + 2^$bit
  end
end
let asleep = v(xmacro.sleep)[last] gt vhalf
let ready_us = t_ready * 1e6

let done = 1
if t_ready le 0 or error_max gt vhalf or asleep lt 1
  let done = 0
end
if ratio lt 0.6 or ratio gt 1.4 or drift_pct gt 0.2
  let done = 0
end
if abs(tcode - 64 * ratio) gt 2
  let done = 0
end
if f_proc_mhz le 0 or abs(pcode - 8 * f_proc_mhz) gt 2
  let done = 0
end
print tcode pcode f_sum_mhz f_ptat_mhz f_proc_mhz ratio ratio_first ratio_second drift_pct ready_us done
.endc
.end
