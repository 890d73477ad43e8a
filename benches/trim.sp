Ducat trim bench: mean ring periods at five temperatures

* The analog side starts awake at its operating point with the rings stopped,
* so the core and the ring bias are settled when the rings start at 50 ns.
* Each code is 4096 times the ratio of the mean ring periods once settled.
* Settling, period counts, step and tolerance scale together with refine,
* which the convergence run raises to 2. points = 9 runs the nine-point
* check of the temperature list. The supply bench runs the same loop,
* because ngspice's control language has no procedures and a sourced script
* with its own loops upset its parser inside the loop of a deck.
* KLU runs the two rings in about 60 % of the time that the default solver takes.
.option klu
.param refine=1 points=5
.csparam refine={refine}
.csparam points={points}
.param asleep=0 t_wake=1n t_sleep=1 t_tring_on=50n t_tring_off=2 t_pring_on=1 t_pring_off=2
.include analog_rig.sp

.control
set numdgt=10
save sum_clk ptat_clk vsup

* temperatures at the corner supply
if points eq 9
  compose point_temps values (-40) (-20) 0 25 45 65 85 105 125
else
  compose point_temps values (-40) 25 65 105 125
end
if points ne 5 and points ne 9
  echo "Error: points must be 5 or 9, not $&points"
  quit 1
end
let point_supplies = 0 * point_temps

* settings, refined together for the convergence run
let step = 2n / refine
let base_periods = 4 * refine
let sum_periods = base_periods
let ptat_periods = base_periods
let sum_mid = 0
let sum_last = 0
let ptat_mid = 0
let ptat_last = 0

let index = 0
while index lt length(point_temps)
  setplot const
  let temp_c = point_temps[index]
  let supply = point_supplies[index]
  if supply gt 0
    alterparam vdd=$&supply
    reset
  end
  option temp=$&temp_c

  * A reset restores the netlist's own tolerance, so the tolerance is set
  * again for every point. At the default trtol of 7 the truncation
  * error moved the codes by 0.23 % against a run at reltol 1e-5 and a 0.5 ns
  * step, so trtol stays at 1. At trtol 1 reltol 1e-5 moved the codes by
  * only 0.006 % against 1e-4 for three times the run time, so reltol is
  * 3e-4, which the 33 trim runs of a whole run can afford.
  if refine gt 1
    option reltol=1.5e-4 trtol=1
  else
    option reltol=3e-4 trtol=1
  end

  * The ring bias takes up to three periods to settle after the rings
  * start when hot, and one or two when cold.
  let settle = 0.45u * refine
  if temp_c gt 0
    let settle = 0.45u * refine * (1 + temp_c / 125)
  end

  * The run length follows the slower ring. The first guess covers the PTAT
  * ring at ss_cold, -40 C. The sum ring's period hardly moves with
  * temperature and the PTAT ring's scales roughly as 1/T, so later guesses
  * come from the last point with 10 % to spare. A run that gives too few
  * edges is repeated twice as long.
  let period = 380n
  if index gt 0
    let period = 1.1e-9 * ptat_ns * (last_temp + 273) / (temp_c + 273)
    if period lt 1.1e-9 * sum_ns
      let period = 1.1e-9 * sum_ns
    end
  end
  let sum_periods = base_periods
  let ptat_periods = base_periods
  let tstop = settle + (sum_periods + 1.5) * period
  let found = 0
  let attempt = 0
  let sum_ns = 0
  let ptat_ns = 0
  let drift_pct = 0
  let sum_drift = 0
  let ptat_drift = 0
  while found eq 0 and attempt lt 3
    let attempt = attempt + 1
    let sum_mid = sum_periods / 2 + 1
    let sum_last = sum_periods + 1
    let ptat_mid = ptat_periods / 2 + 1
    let ptat_last = ptat_periods + 1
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

      * Drift between the two halves of each ring's record, in percent. The
      * rings pull each other's periods at their beat by up to 0.04 %, so the
      * halves of four periods can differ by up to about 0.09 % while the
      * code of the whole record stays within about 0.04 %. Holding the
      * halves to 0.05 % takes eight to sixteen periods a point, which the
      * 33 trim runs of a whole run can't afford, so the drift is printed
      * and not enforced.
      let const.sum_drift = 200 * abs(sum_second - sum_first) / (sum_second + sum_first)
      let const.ptat_drift = 200 * abs(ptat_second - ptat_first) / (ptat_second + ptat_first)
      let const.drift_pct = const.sum_drift
      if const.ptat_drift gt const.sum_drift
        let const.drift_pct = const.ptat_drift
      end
    else
      let const.tstop = 2 * const.tstop
    end
    setplot const
    destroy all
  end

  if found eq 0
    echo "Error: a temperature ring gave too few edges at point $&index"
    quit 1
  end
  print temp_c sum_ns ptat_ns drift_pct

  let last_temp = temp_c
  let index = index + 1
end
.endc
.end
