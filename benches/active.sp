Ducat active bench: analog supply current in the temperature and process phases

* Temperature phase from 6 to 20 us, process phase from 21 to 30 us, as the
* sequencer runs them. Each mean skips the first microsecond of its phase.
.param asleep=1 t_wake=100n t_sleep=1 t_tring_on=6u t_tring_off=20u t_pring_on=21u t_pring_off=30u
.include analog_rig.sp

.control
save i(Vmacro)
tran 2n 30u
meas tran idd_temp AVG i(Vmacro) FROM=8u TO=20u
meas tran idd_proc AVG i(Vmacro) FROM=23u TO=30u
let idd_temp_ua = idd_temp * 1e6
let idd_proc_ua = idd_proc * 1e6
let idd_ua = idd_temp_ua
if idd_proc_ua gt idd_temp_ua
  let idd_ua = idd_proc_ua
end
print idd_temp_ua idd_proc_ua idd_ua
.endc
.end
