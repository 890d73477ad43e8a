Ducat model bench: temperature code of ducat_analog on transistors

* The trim bench's circuit, settings and measure at the reference temperature,
* which the model bench fills in. The analog side starts awake with the rings
* stopped, the rings start at 50 ns, and the code is 4096 times the ratio of
* the mean ring periods once settled.
.option klu
.param asleep=0 t_wake=1n t_sleep=1 t_tring_on=50n t_tring_off=2 t_pring_on=1 t_pring_off=2
.include @RIG@

.control
set numdgt=10
save sum_clk ptat_clk vsup
option temp=@TEMP@
option reltol=1e-4 trtol=1

let step = 2n
let settle = 0.5u
let sum_periods = 4
let ptat_periods = 4
let sum_mid = sum_periods / 2 + 1
let sum_last = sum_periods + 1
let ptat_mid = ptat_periods / 2 + 1
let ptat_last = ptat_periods + 1

* The slowest ring period at 27 C is about 280 ns (slow corner, 1.62 V).
let period = 300n * 300 / (@TEMP@ + 273)
let tstop = settle + 50n + (ptat_periods + 1.2) * period
let found = 0
let attempt = 0
let sum_ns = 0
let ptat_ns = 0
let drift_pct = 0
while found eq 0 and attempt lt 3
  let attempt = attempt + 1
  tran $&step $&tstop
  let vhalf = 0.5 * v(vsup)[0]
  let sum_first = 0
  let sum_second = 0
  let ptat_first = 0
  let ptat_second = 0
  meas tran sum_first TRIG v(sum_clk) VAL=$&vhalf TD=$&const.settle RISE=1 TARG v(sum_clk) VAL=$&vhalf TD=$&const.settle RISE=$&const.sum_mid
  meas tran sum_second TRIG v(sum_clk) VAL=$&vhalf TD=$&const.settle RISE=$&const.sum_mid TARG v(sum_clk) VAL=$&vhalf TD=$&const.settle RISE=$&const.sum_last
  meas tran ptat_first TRIG v(ptat_clk) VAL=$&vhalf TD=$&const.settle RISE=1 TARG v(ptat_clk) VAL=$&vhalf TD=$&const.settle RISE=$&const.ptat_mid
  meas tran ptat_second TRIG v(ptat_clk) VAL=$&vhalf TD=$&const.settle RISE=$&const.ptat_mid TARG v(ptat_clk) VAL=$&vhalf TD=$&const.settle RISE=$&const.ptat_last
  if sum_first gt 0 and sum_second gt 0 and ptat_first gt 0 and ptat_second gt 0
    let const.found = 1
    let const.sum_ns = (sum_first + sum_second) * 1e9 / const.sum_periods
    let const.ptat_ns = (ptat_first + ptat_second) * 1e9 / const.ptat_periods
    let sum_drift = 200 * abs(sum_second - sum_first) / (sum_second + sum_first)
    let ptat_drift = 200 * abs(ptat_second - ptat_first) / (ptat_second + ptat_first)
    let const.drift_pct = sum_drift
    if ptat_drift gt sum_drift
      let const.drift_pct = ptat_drift
    end
  else
    let const.tstop = 2 * const.tstop
  end
  setplot const
  destroy all
end

if found eq 0
  echo "Error: a temperature ring gave too few edges"
  quit 1
end
echo "analog $&sum_ns $&ptat_ns $&drift_pct"
.endc
.end
