Ducat sleep bench: supply current of the analog side behind its headers, asleep

* The macro never wakes. Leakage is averaged over the second half of the run,
* after the collapsed VDDA and the isolation cells have settled.
.param asleep=1 t_wake=1 t_sleep=2 t_tring_on=1 t_tring_off=2 t_pring_on=1 t_pring_off=2
.include analog_rig.sp

.control
save i(Vmacro) xdut.VDDA
tran 10n 20u
meas tran idd AVG i(Vmacro) FROM=10u TO=20u
meas tran vdda AVG v(xdut.VDDA) FROM=10u TO=20u
let idd_ua = idd * 1e6
let vdda_mv = vdda * 1e3
print idd_ua vdda_mv
.endc
.end
