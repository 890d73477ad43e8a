Ducat ring point: ratio error at the corner's own supply and temperature

* The circuit and settings of the ring ratio deck, run at one point only.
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

let period_ns = vector(2)
let ring_ua = vector(2)
let drift_max = 0
let slot = 0
foreach current 1 2
  setplot const
  alterparam ibias_ua=$current
  reset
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
        let const.period_ns[const.slot] = (early + late) * 1e9 / const.periods
        let const.ring_ua[const.slot] = iring * 1e6
        let drift = 100 * abs(late / early - 1)
        if drift gt const.drift_max
          let const.drift_max = drift
        end
      else
        let const.tstop = 2 * const.tstop
      end
      destroy all
    end
  end
  setplot const
  if found eq 0
    echo "Error: the ring gave too few edges at $current uA"
    quit 1
  end
  let slot = slot + 1
end

let f_1ua_mhz = 1e3 / period_ns[0]
let f_2ua_mhz = 1e3 / period_ns[1]
let e_pct = 100 * (2 * period_ns[1] / period_ns[0] - 1)
let ring_1ua_ua = ring_ua[0]
let ring_2ua_ua = ring_ua[1]
let drift_max_pct = drift_max
print f_1ua_mhz f_2ua_mhz e_pct ring_1ua_ua ring_2ua_ua drift_max_pct
.endc
.end
