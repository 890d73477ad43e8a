Ducat wake bench: enable to bias-ready on the whole macro, from zero state

.param t_en_rise=3u w0=0 w1=1 w2=1 w3=0
.include macro_rig.sp

.control
save en xmacro.bias_ready xmacro.sleep vsup
tran 2n 10u
let vhalf = 0.5 * v(vsup)[length(time) - 1]
meas tran t_ready TRIG v(en) VAL=$&vhalf RISE=1 TARG v(xmacro.bias_ready) VAL=$&vhalf RISE=1
meas tran t_awake TRIG v(en) VAL=$&vhalf RISE=1 TARG v(xmacro.sleep) VAL=$&vhalf FALL=1
let ready_us = t_ready * 1e6
let sleep_release_us = t_awake * 1e6
print ready_us sleep_release_us
.endc
.end
