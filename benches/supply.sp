Ducat supply bench: code and core currents over 1.62 to 1.98 V at 27 C

* Settings, measurement loop and drift bound as in the trim bench.
* KLU runs the two rings in about 60 % of the time that the default solver takes.
.option klu
.param refine=1
.csparam refine={refine}
.param asleep=0 t_wake=1n t_sleep=1 t_tring_on=50n t_tring_off=2 t_pring_on=1 t_pring_off=2
.include analog_rig.sp

* A second set of headers and core on the same supply, loaded by stopped
* rings and a comparator, give the core's own currents through ammeters
* without probing inside the macro. Its PTAT-ring output carries 1.86 I_P and its sum-ring
* output I_P + I_V.
Xheader_probe VDD vdda_probe 0 sleep ducat_header
Xheader_probe_p VDD vdda_probe_p 0 sleep ducat_header
Xheader_probe_s VDD vdda_probe_s 0 sleep ducat_header
Xcore_probe vdda_probe 0 sleep ip_probe is_probe ipc_probe ivc_probe ducat_core
Vip ip_probe ip_load 0
Vis is_probe is_load 0
Xring_ip vdda_probe_p 0 ip_load 0 ring_ip_out ducat_ring
Xring_is vdda_probe_s 0 is_load 0 ring_is_out ducat_ring
Xready_probe vdda_probe 0 ipc_probe ivc_probe sleep ready_probe ducat_ready

.control
set numdgt=10
save sum_clk ptat_clk vsup i(Vip) i(Vis)

* Two temperatures at the corner supply give the slope. The rest are
* supplies at 27 C, the ends and the middle of the range. In the last whole
* run that swept five supplies the code rose steadily with the supply at
* every corner, so the ends hold its peak-to-peak shift.
compose point_temps values 25 105 27 27 27
compose point_supplies values 0 0 1.62 1.8 1.98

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
  let vdd_v = 0
  let ip_ring_a = 0
  let is_ring_a = 0
  delete all
  stop when time > $&limit
  tran $&step $&tstop
  set record = "$curplot"
  let vhalf = 0.5 * v(vsup)[0]
  meas tran sum_one TRIG v(sum_clk) VAL=$&vhalf TD=$&const.settle RISE=1 TARG v(sum_clk) VAL=$&vhalf TD=$&const.settle RISE=2
  meas tran ptat_one TRIG v(ptat_clk) VAL=$&vhalf TD=$&const.settle RISE=1 TARG v(ptat_clk) VAL=$&vhalf TD=$&const.settle RISE=2
  let const.vhalf = vhalf
  let const.vdd_v = v(vsup)[0]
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

  * probe core's outputs: 1.86 I_P for the PTAT ring and I_P + I_V for the sum ring
  setplot $record
  meas tran ip_ring_a AVG i(Vip) FROM=$&const.settle TO=$&const.limit
  meas tran is_ring_a AVG i(Vis) FROM=$&const.settle TO=$&const.limit
  let const.ip_ring_a = ip_ring_a
  let const.is_ring_a = is_ring_a
  setplot const
  let ip_ring_ua = ip_ring_a * 1e6
  let is_ring_ua = is_ring_a * 1e6
  print vdd_v temp_c periods sum_ns ptat_ns drift_pct ip_ring_ua is_ring_ua
  delete all
  destroy all

  let last_temp = temp_c
  let index = index + 1
end
.endc
.end
