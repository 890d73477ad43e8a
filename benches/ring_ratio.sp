Ducat ring ratio: frequency against ideal bias currents over supply and temperature

* e = f(1 uA)/f(2 uA)/0.5 - 1 in percent, one ring run in turn from ideal currents.
* refine=2 halves the tolerance and the step and doubles the timed periods.
.param refine=1 ibias_ua=1
.csparam refine={refine}

* supply, with an ammeter for the ring alone
Vsup vsup 0 {vdd}
Rsup vsup VDDA 1
Vring VDDA vring 0

* enable through a kit buffer, rising at 200 ns
Ven en_src 0 PWL(0 0 200n 0 201n {vdd})
Ren en_src en_in 1k
Xen en_in 0 0 VDDA VDDA en sky130_fd_sc_hd__buf_1

Ibias vsup ibias {ibias_ua * 1u}
Xring vring 0 ibias en out ducat_ring

* counter input
Xiso out 0 0 0 VDDA VDDA clk sky130_fd_sc_hd__lpflow_inputiso0p_1
Xff clk 0 VDDA 0 0 VDDA VDDA q sky130_fd_sc_hd__dfrtp_1

.control
set numdgt=10
set num_threads=1
save out vsup i(Vring)

* numerical settings
let periods = 8 * refine
let max_step = 2.5n / refine

* Temperatures run first, while vdd is still the corner's own supply. Each run
* is timed from the 3rd rising edge in two halves, whose difference shows any
* drift left.
let e_temp = vector(9)
let e_supply = vector(5)
let drift_max = 0
let index = 0
foreach point -40 -20 0 25 45 65 85 105 125 1.62 1.71 1.8 1.89 1.98
  setplot const
  let temp_c = 27
  if $point gt 1 and $point lt 2
    alterparam vdd=$point
  else
    let temp_c = $point
  end
  let period_ns = vector(2)
  let ring_ua = 0
  let vdd_v = 0
  let drift = 0
  let slot = 0
  foreach current 1 2
    setplot const
    alterparam ibias_ua=$current
    reset
    option temp=$&const.temp_c
    * literal tolerance after every reset, with trtol 1 as in the trim bench
    if refine gt 1
      option reltol=2.5e-5 trtol=1
    else
      option reltol=5e-5 trtol=1
    end
    let first = 3
    let middle = 3 + periods / 2
    let last = 3 + periods
    let tstop = 0.2u + (last + 1) * 0.7u / $current
    let found = 0
    repeat 3
      if const.found eq 0
        tran 1n $&const.tstop 0 $&const.max_step
        let vhalf = 0.5 * v(vsup)[0]
        let early = 0
        let late = 0
        meas tran early TRIG v(out) VAL=$&vhalf RISE=$&const.first TARG v(out) VAL=$&vhalf RISE=$&const.middle
        meas tran late TRIG v(out) VAL=$&vhalf RISE=$&const.middle TARG v(out) VAL=$&vhalf RISE=$&const.last
        if early gt 0 and late gt 0
          meas tran start_t WHEN v(out)=$&vhalf RISE=$&const.first
          meas tran iring AVG i(Vring) FROM=$&start_t TO=$&const.tstop
          let const.found = 1
          let const.vdd_v = v(vsup)[0]
          let const.period_ns[const.slot] = (early + late) * 1e9 / const.periods
          let const.drift = 100 * abs(late / early - 1)
          if const.slot eq 0
            let const.ring_ua = iring * 1e6
          end
        else
          let const.tstop = 2 * const.tstop
        end
        destroy all
      end
    end
    setplot const
    if found eq 0
      echo "Error: the ring gave too few edges at point $point, $current uA"
      quit 1
    end
    if drift gt drift_max
      let drift_max = drift
    end
    let slot = slot + 1
  end
  setplot const
  let e_pct = 100 * (2 * period_ns[1] / period_ns[0] - 1)
  let f1_mhz = 1e3 / period_ns[0]
  let f2_mhz = 1e3 / period_ns[1]
  print temp_c vdd_v f1_mhz f2_mhz e_pct ring_ua
  if index lt 9
    let e_temp[index] = e_pct
  else
    let e_supply[index - 9] = e_pct
  end
  let index = index + 1
end

* spread over the supply and bend from the 25/105 C line
let e_supply_pp_pct = vecmax(e_supply) - vecmin(e_supply)
let temps = vector(9)
let temps[0] = -40
let temps[1] = -20
let temps[2] = 0
let temps[3] = 25
let temps[4] = 45
let temps[5] = 65
let temps[6] = 85
let temps[7] = 105
let temps[8] = 125
let line = e_temp[3] + (e_temp[7] - e_temp[3]) * (temps - 25) / 80
let e_bend_pct = vecmax(abs(e_temp - line))
let drift_max_pct = drift_max
print e_supply_pp_pct e_bend_pct drift_max_pct
.endc
.end
