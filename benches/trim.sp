Ducat trim bench: mean ring periods from -40 to 125 C

* The analog side starts awake at its operating point with the rings stopped,
* so the core and the ring bias are settled when the rings start at 50 ns.
* Each code is 4096 times the ratio of the mean ring periods once settled.
* Settling, period counts, step and tolerance scale together with refine,
* which the convergence run raises to 2. points = 9 runs the nine-point
* check of the five-point list. The supply bench runs the same loop,
* because ngspice's control language has no procedures and a sourced script
* with its own loops upset its parser inside the loop of a deck.
* KLU runs the two rings in about 60 % of the time that the default solver takes.
.option klu
.param refine=1 points=5
.csparam refine={refine}
.csparam points={points}
.csparam mismatch={MC_MM_SWITCH}
.param asleep=0 t_wake=1n t_sleep=1 t_tring_on=50n t_tring_off=2 t_pring_on=1 t_pring_off=2
.include analog_rig.sp

.control
set numdgt=10
save sum_clk ptat_clk vsup

* temperatures at the corner supply
* A mismatch sample leaves out 65 C, which took a fifth of each run. In each
* of the 30 samples of the last whole run with that point, the residual was
* largest at -40 or 125 C, and at 65 C it stayed within 0.17 C.
if points eq 9
  compose point_temps values (-40) (-20) 0 25 45 65 85 105 125
else
  if mismatch eq 1
    compose point_temps values (-40) 25 105 125
  else
    compose point_temps values (-40) 25 65 105 125
  end
end
if points ne 5 and points ne 9
  echo "Error: points must be 5 or 9, not $&points"
  quit 1
end
print mismatch
let point_supplies = 0 * point_temps

* settings, refined together for the convergence run
let step = 2n / refine
let tolerance = 1e-4 / refine
let base_periods = 4 * refine
let most_periods = 16 * refine
let drift_bound = 0.05

* Each point's run is stopped and resumed as its record grows. Every value
* the loop keeps lives in the const plot, and meas results are copied there.
let index = 0
let last_temp = 0
let sum_ns = 0
let ptat_ns = 0
while index lt length(point_temps)
  setplot const
  let temp_c = point_temps[index]
  let supply = point_supplies[index]
  if supply gt 0
    alterparam vdd=$&supply
    reset
  end
  option temp=$&temp_c

  * A reset restores the netlist's own tolerance, so it is set again for
  * every point. At reltol 3e-4 the step placement moved single periods by
  * up to 0.07 % and the code by about 0.05 % against reltol 2e-5, and at
  * 1e-4 by 0.01 %. trtol stays at 1, because the default of 7 moved the
  * code by up to 0.8 %.
  option reltol=$&tolerance trtol=1

  * A ring's first periods after a stopped start run short. At tt the second
  * was still 0.03 % short at -40 C and 0.07 % at 25 C, and a record begun
  * there often split the bound between its halves and had to be doubled.
  * The ring bias settles with a time constant of about 130 ns at 125 C.
  let settle = 0.5u * refine
  if temp_c gt 0
    let settle = (0.5u + 0.2u * temp_c / 125) * refine
  end

  * One period of each ring after settling sets the record's length.
  let guess = 400n
  if index gt 0
    let guess = 1.2e-9 * ptat_ns * (last_temp + 273) / (temp_c + 273)
    if guess lt 1.2e-9 * sum_ns
      let guess = 1.2e-9 * sum_ns
    end
  end
  let limit = settle + 2.5 * guess
  let tstop = settle + (most_periods + 4) * 2 * guess
  let vhalf = 0
  let sum_one = 0
  let ptat_one = 0
  let sum_first = 0
  let sum_second = 0
  let ptat_first = 0
  let ptat_second = 0
  delete all
  stop when time > $&limit
  tran $&step $&tstop
  set record = "$curplot"
  let vhalf = 0.5 * v(vsup)[0]
  meas tran sum_one TRIG v(sum_clk) VAL=$&vhalf TD=$&const.settle RISE=1 TARG v(sum_clk) VAL=$&vhalf TD=$&const.settle RISE=2
  meas tran ptat_one TRIG v(ptat_clk) VAL=$&vhalf TD=$&const.settle RISE=1 TARG v(ptat_clk) VAL=$&vhalf TD=$&const.settle RISE=2
  let const.vhalf = vhalf
  let const.sum_one = sum_one
  let const.ptat_one = ptat_one
  setplot const
  if sum_one le 0 or ptat_one le 0
    echo "Error: a temperature ring gave no whole period by $&limit s at point $&index"
    quit 1
  end
  let slower = sum_one
  if ptat_one gt slower
    let slower = ptat_one
  end

  * Both rings are timed over the same number of their own periods, split
  * into halves. The rings pull each other's periods at their beat, by up
  * to about 0.05 % near the crossing, so a record whose halves of either
  * ring differ by more than the bound is doubled, up to 16 periods.
  let periods = base_periods
  let found = 0
  while found eq 0
    let limit = settle + (periods + 1.2) * slower
    let mid = periods / 2 + 1
    let last = periods + 1
    delete all
    stop when time > $&limit
    setplot $record
    let sum_first = 0
    let sum_second = 0
    let ptat_first = 0
    let ptat_second = 0
    resume
    meas tran sum_first TRIG v(sum_clk) VAL=$&const.vhalf TD=$&const.settle RISE=1 TARG v(sum_clk) VAL=$&const.vhalf TD=$&const.settle RISE=$&const.mid
    meas tran sum_second TRIG v(sum_clk) VAL=$&const.vhalf TD=$&const.settle RISE=$&const.mid TARG v(sum_clk) VAL=$&const.vhalf TD=$&const.settle RISE=$&const.last
    meas tran ptat_first TRIG v(ptat_clk) VAL=$&const.vhalf TD=$&const.settle RISE=1 TARG v(ptat_clk) VAL=$&const.vhalf TD=$&const.settle RISE=$&const.mid
    meas tran ptat_second TRIG v(ptat_clk) VAL=$&const.vhalf TD=$&const.settle RISE=$&const.mid TARG v(ptat_clk) VAL=$&const.vhalf TD=$&const.settle RISE=$&const.last
    let const.sum_first = sum_first
    let const.sum_second = sum_second
    let const.ptat_first = ptat_first
    let const.ptat_second = ptat_second
    setplot const
    if sum_first le 0 or sum_second le 0 or ptat_first le 0 or ptat_second le 0
      echo "Error: a temperature ring gave fewer than $&periods periods by $&limit s at point $&index"
      quit 1
    end
    let sum_drift = 200 * abs(sum_second - sum_first) / (sum_second + sum_first)
    let ptat_drift = 200 * abs(ptat_second - ptat_first) / (ptat_second + ptat_first)
    let drift_pct = sum_drift
    if ptat_drift gt sum_drift
      let drift_pct = ptat_drift
    end
    if drift_pct le drift_bound
      let found = 1
    else
      if periods ge most_periods
        echo "Error: the halves of a record of $&periods periods differ by $&drift_pct % at point $&index, over the bound of $&drift_bound %"
        quit 1
      end
      let periods = 2 * periods
    end
  end
  let sum_ns = (sum_first + sum_second) * 1e9 / periods
  let ptat_ns = (ptat_first + ptat_second) * 1e9 / periods
  print temp_c periods sum_ns ptat_ns drift_pct
  delete all
  destroy all

  let last_temp = temp_c
  let index = index + 1
end
.endc
.end
