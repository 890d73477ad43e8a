Ducat active bench: analog supply current in the temperature and process phases

* Temperature phase from 6 to 11 us, process phase from 12 to 15 us, in the
* sequencer's order. Each mean skips the start of its phase and spans more
* than ten periods of the slowest ring.
.param asleep=1 t_wake=100n t_sleep=1 t_tring_on=6u t_tring_off=11u t_pring_on=12u t_pring_off=15u
.include analog_rig.sp

.control
save i(Vmacro)
tran 2n 15u
meas tran idd_temp AVG i(Vmacro) FROM=8u TO=11u
meas tran idd_proc AVG i(Vmacro) FROM=13u TO=15u
let idd_temp_ua = idd_temp * 1e6
let idd_proc_ua = idd_proc * 1e6
let idd_ua = idd_temp_ua
if idd_proc_ua gt idd_temp_ua
  let idd_ua = idd_proc_ua
end
print idd_temp_ua idd_proc_ua idd_ua
.endc
.end
