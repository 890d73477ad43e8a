Ducat trim bench: mean ring periods at nine temperatures

* The analog side starts awake at its operating point with the rings stopped,
* so the core and the ring bias are settled when the rings start at 50 ns.
* Each code is 4096 times the ratio of the mean periods, over 4 sum-ring and
* 2 PTAT-ring periods from 0.6 us on. The first run length follows the PTAT
* period, which scales roughly as 1/T. A slow corner that gives too few edges
* is run again twice as long, at most three times.
*
* Ring periods need a tight relative tolerance: at reltol=1e-3 the code came
* out 1.2 % low against 1e-4, and it moved with the time step.
.option reltol=1e-4
.param asleep=0 t_wake=1n t_sleep=1 t_tring_on=50n t_tring_off=2 t_pring_on=1 t_pring_off=2
.include analog_rig.sp

.control
set numdgt=10
save sum_clk ptat_clk vsup
foreach t -40 -20 0 25 45 65 85 105 125
  option temp=$t
  setplot const
  let tstop = 0.6u + 3 * 1.3 * 500n * 300 / ($t + 273)
  let found = 0
  let sum_ns = 0
  let ptat_ns = 0
  repeat 3
    if const.found eq 0
      tran 2n $&const.tstop
      let vhalf = 0.5 * v(vsup)[0]
      let sum_t = 0
      let ptat_t = 0
      meas tran sum_t TRIG v(sum_clk) VAL=$&vhalf TD=0.6u RISE=1 TARG v(sum_clk) VAL=$&vhalf TD=0.6u RISE=5
      meas tran ptat_t TRIG v(ptat_clk) VAL=$&vhalf TD=0.6u RISE=1 TARG v(ptat_clk) VAL=$&vhalf TD=0.6u RISE=3
      if sum_t gt 0 and ptat_t gt 0
        let const.found = 1
        let const.sum_ns = sum_t * 1e9 / 4
        let const.ptat_ns = ptat_t * 1e9 / 2
      else
        let const.tstop = 2 * const.tstop
      end
      destroy all
    end
  end
  setplot const
  if found eq 0
    echo "Error: a temperature ring gave too few edges at $t C"
    quit 1
  end
  let temp_c = $t
  print temp_c sum_ns ptat_ns
end
.endc
.end
