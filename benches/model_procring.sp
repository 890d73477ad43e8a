Ducat model bench: process ring frequency at the model's fit points

* The process ring alone, loaded by its counter input as in the procring
* bench. The model bench fills in the points, each a temperature and a supply.
.option klu

Vsup vsup 0 {vdd}
Rsup vsup VDD 2
Vring VDD VDDA 0

* enable through a kit buffer
Ven enin 0 PWL(0 0 20n 0 20.2n {vdd})
Ren enin enbuf 50
Xen enbuf 0 0 VDD VDD en sky130_fd_sc_hd__buf_1

Xring VDDA 0 en out ducat_procring

* counter input
Xiso out 0 0 0 VDD VDD clk sky130_fd_sc_hd__lpflow_inputiso0p_1
Xff clk qn VDD 0 0 VDD VDD q sky130_fd_sc_hd__dfrtp_1
Xinv q 0 0 VDD VDD qn sky130_fd_sc_hd__inv_1

.control
set numdgt=10
save out vsup

compose point_temps values @TEMPS@
compose point_supplies values @SUPPLIES@

* Four periods after the start are skipped and eight averaged. The run
* length is guessed at 60 ns a period at first, then taken from the last
* point with 15 % to spare.
let first = 5
let last = 13
let periods = last - first
let period = 60n

let index = 0
while index lt length(point_temps)
  setplot const
  let temp_c = point_temps[index]
  let supply = point_supplies[index]
  alterparam vdd=$&supply
  reset
  option temp=$&temp_c

  let tstop = 20n + (last + 1) * 1.15 * period
  let found = 0
  let attempt = 0
  while found eq 0 and attempt lt 3
    let attempt = attempt + 1
    tran 100p $&tstop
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
    echo "Error: the process ring gave too few edges at point $&index"
    quit 1
  end
  let freq = 1 / period
  echo "procring $&index $&temp_c $&supply $&freq"
  let index = index + 1
end
.endc
.end
