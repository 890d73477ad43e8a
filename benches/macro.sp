Ducat macro bench: wake, one conversion at window 6, and back to sleep

* done is 1 only when ready rose with error low, the measured ring ratio lies
* in 0.3 to 0.7, tcode is within 2 of 64 f_P/f_S, pcode is within 2 of 8 us
* times the process-ring frequency, and the macro is asleep at the end.
* The slow cold corner raises ready about 43 us into the run, which ends at 60 us.
.param t_en_rise=3u w0=0 w1=1 w2=1 w3=0
.include macro_rig.sp
Vclk clk_src 0 PULSE(0 {vdd} 20n 1n 1n 61.5n 125n)
Ven en_src 0 PWL(0 0 {t_en_rise} 0 {t_en_rise+1n} {vdd})

.control
set numdgt=10
save vsup ready error xmacro.sleep xmacro.tring_en xmacro.pring_en xmacro.sum_clk xmacro.ptat_clk xmacro.proc_clk
+ tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6 tcode7 tcode8 tcode9 tcode10 tcode11
+ pcode0 pcode1 pcode2 pcode3 pcode4 pcode5 pcode6 pcode7 pcode8 pcode9
tran 2n 60u
let vhalf = 0.5 * v(vsup)[length(time) - 1]
let last = length(time) - 1

* Ring periods while the rings run, from shortly after their enables rise,
* because a ring's output can toggle once or twice while the bias comes up.
let t_on = 0
let t_pon = 0
let t_sum = 0
let t_ptat = 0
let t_proc = 0
let t_ready = 0
meas tran t_on WHEN v(xmacro.tring_en)=$&vhalf RISE=1
meas tran t_pon WHEN v(xmacro.pring_en)=$&vhalf RISE=1
let td = t_on + 0.5u
let td_proc = t_pon + 0.3u
meas tran t_sum TRIG v(xmacro.sum_clk) VAL=$&vhalf TD=$&td RISE=1 TARG v(xmacro.sum_clk) VAL=$&vhalf TD=$&td RISE=33
meas tran t_ptat TRIG v(xmacro.ptat_clk) VAL=$&vhalf TD=$&td RISE=1 TARG v(xmacro.ptat_clk) VAL=$&vhalf TD=$&td RISE=17
meas tran t_proc TRIG v(xmacro.proc_clk) VAL=$&vhalf TD=$&td_proc RISE=1 TARG v(xmacro.proc_clk) VAL=$&vhalf TD=$&td_proc RISE=97
meas tran t_ready WHEN v(ready)=$&vhalf RISE=1
meas tran error_max MAX v(error)
let f_sum_mhz = 0
let f_ptat_mhz = 0
let f_proc_mhz = 0
let ratio = 0
if t_on gt 0 and t_sum gt 0 and t_ptat gt 0
  let f_sum_mhz = 32 / t_sum / 1e6
  let f_ptat_mhz = 16 / t_ptat / 1e6
  let ratio = f_ptat_mhz / f_sum_mhz
end
if t_pon gt 0 and t_proc gt 0
  let f_proc_mhz = 96 / t_proc / 1e6
end

* codes at the end of the run
let tcode = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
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
if ratio lt 0.3 or ratio gt 0.7
  let done = 0
end
if abs(tcode - 64 * ratio) gt 2
  let done = 0
end
if f_proc_mhz le 0 or abs(pcode - 8 * f_proc_mhz) gt 2
  let done = 0
end
print tcode pcode f_sum_mhz f_ptat_mhz f_proc_mhz ratio ready_us done
.endc
.end
