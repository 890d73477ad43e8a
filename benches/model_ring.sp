Ducat model bench: temperature ring frequency against bias current and supply

* One ring with an ideal bias current, loaded by its counter input as in
* ducat_analog. The model bench fills in the points, each a temperature, a
* supply and a current.
.param ibias=1u
.option klu

Vsup vsup 0 {vdd}
Rsup vsup VDDA 1

* enable through a kit buffer, rising at 100 ns
Ven en_src 0 PWL(0 0 100n 0 101n {vdd})
Ren en_src en_in 1k
Xen en_in 0 0 VDDA VDDA en sky130_fd_sc_hd__buf_1

Ibias vsup ibias {ibias}
Xring VDDA 0 ibias en out ducat_ring

* counter input
Xiso out 0 0 0 VDDA VDDA clk sky130_fd_sc_hd__lpflow_inputiso0p_1
Xff clk 0 VDDA 0 0 VDDA VDDA q sky130_fd_sc_hd__dfrtp_1

.control
set numdgt=10
save out vsup

compose point_temps values @TEMPS@
compose point_supplies values @SUPPLIES@
compose point_currents values @CURRENTS@

* The first two periods after a stopped start are skipped, and six are
* averaged, at the trim bench's tolerance and step.
let first = 3
let last = 9
let periods = last - first

let index = 0
while index lt length(point_temps)
  setplot const
  let temp_c = point_temps[index]
  let supply = point_supplies[index]
  let current = point_currents[index]
  alterparam vdd=$&supply
  alterparam ibias=$&current
  reset
  option temp=$&temp_c
  option reltol=1e-4 trtol=1

  * The period is guessed at 700 ns at 1 uA at first, then from the last
  * point scaled by its current with 15 % to spare. A run with too few edges
  * is repeated twice as long.
  let guess = 0.7u * 1u / current
  if index gt 0
    let guess = 1.15 * period * last_current / current
  end
  let tstop = 100n + (last + 1) * guess
  let found = 0
  let attempt = 0
  let period = 0
  while found eq 0 and attempt lt 3
    let attempt = attempt + 1
    tran 2n $&tstop
    let vhalf = 0.5 * v(vsup)[0]
    let span = 0
    meas tran span TRIG v(out) VAL=$&vhalf RISE=$&const.first TARG v(out) VAL=$&vhalf RISE=$&const.last
    if span gt 0
      let const.found = 1
      let const.period = span / const.periods
    else
      let const.tstop = 2 * const.tstop
    end
    setplot const
    destroy all
  end

  if found eq 0
    echo "Error: the ring gave too few edges at point $&index"
    quit 1
  end
  let freq = 1 / period
  echo "ring $&index $&temp_c $&supply $&current $&freq"
  let last_current = current
  let index = index + 1
end
.endc
.end
