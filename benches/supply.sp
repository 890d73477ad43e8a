Ducat supply bench: code and core current over 1.62 to 1.98 V at 27 C

* Timing, retries and tolerance as in the trim bench.
.option reltol=1e-4
.param asleep=0 t_wake=1n t_sleep=1 t_tring_on=50n t_tring_off=2 t_pring_on=1 t_pring_off=2
.include analog_rig.sp

* A second header and core on the same supply, loaded by stopped rings and a
* comparator, give the core's own I_P through an ammeter without probing
* inside the macro.
Xheader_probe VDD vdda_probe 0 sleep ducat_header
Xcore_probe vdda_probe 0 ip_probe is_probe ipc_probe ivc_probe ducat_core
Vip ip_probe ip_load 0
Xring_ip vdda_probe 0 ip_load 0 ring_ip_out ducat_ring
Xring_is vdda_probe 0 is_probe 0 ring_is_out ducat_ring
Xready_probe vdda_probe 0 ipc_probe ivc_probe sleep ready_probe ducat_ready

.control
set numdgt=10
save sum_clk ptat_clk vsup i(Vip)

* Points above 2 are temperatures at the corner supply, for the slope. The
* rest are supplies at 27 C.
foreach point 25 105 1.62 1.71 1.8 1.89 1.98
  setplot const
  let temp_c = 27
  if $point gt 2
    let temp_c = $point
  else
    alterparam vdd=$point
    reset
  end
  option temp=$&temp_c
  let tstop = 0.6u + 3 * 1.3 * 500n * 300 / (temp_c + 273)
  let found = 0
  let vdd_v = 0
  let sum_ns = 0
  let ptat_ns = 0
  let ip_ua = 0
  repeat 3
    if const.found eq 0
      tran 2n $&const.tstop
      let vhalf = 0.5 * v(vsup)[0]
      let sum_t = 0
      let ptat_t = 0
      meas tran sum_t TRIG v(sum_clk) VAL=$&vhalf TD=0.6u RISE=1 TARG v(sum_clk) VAL=$&vhalf TD=0.6u RISE=5
      meas tran ptat_t TRIG v(ptat_clk) VAL=$&vhalf TD=0.6u RISE=1 TARG v(ptat_clk) VAL=$&vhalf TD=0.6u RISE=3
      if sum_t gt 0 and ptat_t gt 0
        meas tran ip_a AVG i(Vip) FROM=0.6u TO=$&const.tstop
        let const.found = 1
        let const.vdd_v = v(vsup)[0]
        let const.sum_ns = sum_t * 1e9 / 4
        let const.ptat_ns = ptat_t * 1e9 / 2
        let const.ip_ua = ip_a * 1e6
      else
        let const.tstop = 2 * const.tstop
      end
      destroy all
    end
  end
  setplot const
  if found eq 0
    echo "Error: a temperature ring gave too few edges at point $point"
    quit 1
  end
  print vdd_v temp_c sum_ns ptat_ns ip_ua
end
.endc
.end
