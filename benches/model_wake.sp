Ducat model bench: wake delay of ducat_analog at the model's fit points

* ducat_analog starts asleep from its zero state, with the rings stopped, and
* sleep falls at 200 ns. The wake delay runs from the sleep pin to bias_ready,
* both at half the supply. The model bench fills in the points, each a
* temperature and a supply.
.option klu
.param asleep=1 t_wake=200n t_sleep=1 t_tring_on=1 t_tring_off=2 t_pring_on=1 t_pring_off=2
.include @RIG@

.control
set numdgt=10
save sleep bias_ready vsup

compose point_temps values @TEMPS@
compose point_supplies values @SUPPLIES@

let index = 0
while index lt length(point_temps)
  setplot const
  let temp_c = point_temps[index]
  let supply = point_supplies[index]
  alterparam vdd=$&supply
  reset
  option temp=$&temp_c

  let tstop = 6u
  let found = 0
  let attempt = 0
  let wake = 0
  while found eq 0 and attempt lt 2
    let attempt = attempt + 1
    tran 2n $&tstop 0 5n
    let vhalf = 0.5 * v(vsup)[0]
    let t_awake = 0
    let t_ready = 0
    meas tran t_awake WHEN v(sleep)=$&vhalf FALL=1
    meas tran t_ready WHEN v(bias_ready)=$&vhalf RISE=1
    if t_awake gt 0 and t_ready gt t_awake
      let const.found = 1
      let const.wake = t_ready - t_awake
    else
      let const.tstop = 2 * const.tstop
    end
    setplot const
    destroy all
  end

  if found eq 0
    echo "Error: no bias_ready at point $&index"
    quit 1
  end
  let wake_ns = wake * 1e9
  echo "wake $&index $&temp_c $&supply $&wake_ns"
  let index = index + 1
end
.endc
.end
