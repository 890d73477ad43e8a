Ducat wake bench: enable to bias-ready on the whole macro, three wakes of a burst

* The first wake starts from zero state. en falls 4.5 us after each rise,
* which aborts the conversion and puts the macro to sleep at once, and rises
* again after 1 us and after 100 us of sleep. A wake inside a burst starts
* from whatever charge the sleep left behind, so every wake is measured.
.param t_en_rise=3u w0=0 w1=1 w2=1 w3=0
.param t_fall1={t_en_rise+4.5u} t_rise2={t_fall1+1u} t_fall2={t_rise2+4.5u} t_rise3={t_fall2+100u}
.include macro_rig.sp
.option klu

* The PMIC stops its clock from 2 us after the second wake to 2 us before the
* third. A pulse source places time steps at its edges even where a gate
* downstream blocks them, and those made two thirds of the run's steps, so
* the clock is two pulse trains in series, the first ending after a count.
.param clk_stop={t_fall2+2u} clk_restart={t_rise3-2u}
Vclk_early clk_src clk_late PULSE(0 {vdd} 20n 1n 1n 61.5n 125n {floor((clk_stop-20n)/125n)})
Vclk_late clk_late 0 PULSE(0 {vdd} {clk_restart} 1n 1n 61.5n 125n)

Ven en_src 0 PWL(0 0 {t_en_rise} 0 {t_en_rise+1n} {vdd} {t_fall1} {vdd} {t_fall1+1n} 0
+ {t_rise2} 0 {t_rise2+1n} {vdd} {t_fall2} {vdd} {t_fall2+1n} 0
+ {t_rise3} 0 {t_rise3+1n} {vdd})

.control
save en xmacro.bias_ready xmacro.sleep xmacro.xana.vdda vsup
* The step is capped at 20 ns rather than at one print step, because the
* sleep is quiet.
tran 2n 118u 0 20n
let vhalf = 0.5 * v(vsup)[length(time) - 1]

* each wake from its own enable edge
meas tran t_en1 WHEN v(en)=$&vhalf RISE=1
meas tran t_en2 WHEN v(en)=$&vhalf RISE=2
meas tran t_en3 WHEN v(en)=$&vhalf RISE=3
meas tran t_ready1 WHEN v(xmacro.bias_ready)=$&vhalf RISE=1
meas tran t_ready2 WHEN v(xmacro.bias_ready)=$&vhalf RISE=2
meas tran t_ready3 WHEN v(xmacro.bias_ready)=$&vhalf RISE=3
meas tran t_awake1 WHEN v(xmacro.sleep)=$&vhalf FALL=1
meas tran t_fall1 WHEN v(en)=$&vhalf FALL=1
meas tran t_fall2 WHEN v(en)=$&vhalf FALL=2
let first_us = (t_ready1 - t_en1) * 1e6
let short_sleep_us = (t_ready2 - t_en2) * 1e6
let long_sleep_us = (t_ready3 - t_en3) * 1e6
let sleep_release_us = (t_awake1 - t_en1) * 1e6

* Each rise must fall inside its own wake. One left over from the previous
* wake would come before its enable edge, and a missing one would shift the
* count into the next wake.
if t_ready1 le t_en1 or t_ready2 le t_en2 or t_ready3 le t_en3
  echo "wake: a bias-ready rise came before its enable edge"
  quit 1
end
if t_ready1 ge t_fall1 or t_ready2 ge t_fall2
  echo "wake: no bias-ready within 4.5 us of an enable edge"
  quit 1
end

let ready_us = first_us
if short_sleep_us gt ready_us
  let ready_us = short_sleep_us
end
if long_sleep_us gt ready_us
  let ready_us = long_sleep_us
end
* waveform for the datasheet's wake plot
wrdata wake_wave.txt v(en) v(xmacro.sleep) v(xmacro.xana.vdda) v(xmacro.bias_ready)

print first_us short_sleep_us long_sleep_us sleep_release_us ready_us
.endc
.end
