Ducat supply bench: code and core currents over 1.62 to 1.98 V at 27 C

* Settings, measurement loop and drift bound as in the trim bench.
* KLU runs the two rings in about 60 % of the time that the default solver takes.
.option klu
.param refine=1
.csparam refine={refine}
.param asleep=0 t_wake=1n t_sleep=1 t_tring_on=50n t_tring_off=2 t_pring_on=1 t_pring_off=2
.include analog_rig.sp

* A second header and core on the same supply, loaded by stopped rings and a
* comparator, give the core's own currents through ammeters without probing
* inside the macro. Its PTAT-ring output carries 2 I_P and its sum-ring
* output I_P + I_V.
Xheader_probe VDD vdda_probe 0 sleep ducat_header
Xcore_probe vdda_probe 0 sleep ip_probe is_probe ipc_probe ivc_probe ducat_core
Vip ip_probe ip_load 0
Vis is_probe is_load 0
Xring_ip vdda_probe 0 ip_load 0 ring_ip_out ducat_ring
Xring_is vdda_probe 0 is_load 0 ring_is_out ducat_ring
Xready_probe vdda_probe 0 ipc_probe ivc_probe sleep ready_probe ducat_ready

.control
set numdgt=10
save sum_clk ptat_clk vsup i(Vip) i(Vis)

* Two temperatures at the corner supply give the slope. The rest are
* supplies at 27 C.
compose point_temps values 25 105 27 27 27 27 27
compose point_supplies values 0 0 1.62 1.71 1.8 1.89 1.98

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

  * tolerance again after every reset
  if refine gt 1
    option reltol=1.5e-4 trtol=1
  else
    option reltol=3e-4 trtol=1
  end

  * settling, longer when hot
  let settle = 0.45u * refine
  if temp_c gt 0
    let settle = 0.45u * refine * (1 + temp_c / 125)
  end

  * run length from the last point, as in the trim bench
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
  let vdd_v = 0
  let sum_ns = 0
  let ptat_ns = 0
  let drift_pct = 0
  let sum_drift = 0
  let ptat_drift = 0
  let ip_ring_ua = 0
  let is_ring_ua = 0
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
      let const.vdd_v = v(vsup)[0]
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

      * probe core's outputs: 2 I_P for the PTAT ring and I_P + I_V for the sum ring
      meas tran ip_ring_a AVG i(Vip) FROM=$&const.settle TO=$&const.tstop
      meas tran is_ring_a AVG i(Vis) FROM=$&const.settle TO=$&const.tstop
      let const.ip_ring_ua = ip_ring_a * 1e6
      let const.is_ring_ua = is_ring_a * 1e6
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
  print vdd_v temp_c sum_ns ptat_ns drift_pct ip_ring_ua is_ring_ua

  let last_temp = temp_c
  let index = index + 1
end
.endc
.end
