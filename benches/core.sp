Ducat core alone: start-up from zero state with its supply switched on through a kit pfet

.param tedge=1n

* supply through its source impedance, switched by a header-sized pfet
vsupply supply 0 {vdd}
rsupply supply vdd 2
venable enable_in 0 pwl(0 {vdd} 0.5u {vdd} {0.5u+tedge} 0)
renable enable_in gate 50
xswitch vdda gate vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=10
+ ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1

* sleep falls with the switch edge, from a logic-level source
vsleep sleep_in 0 pwl(0 {vdd} 0.5u {vdd} {0.5u+tedge} 0)
rsleep sleep_in sleep 1k

xcore vdda 0 sleep ip_ring is_ring ip_cmp iv_cmp ducat_core

* next stages' input devices: each ring's bias diode and the comparator's mirror
vip ip_ring ip_load 0
xload_ip ip_load ip_load 0 0 sky130_fd_pr__nfet_01v8_lvt L=8 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1
xload_is is_ring is_ring 0 0 sky130_fd_pr__nfet_01v8_lvt L=8 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1
xload_iv iv_cmp iv_cmp 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xload_ipc ip_cmp iv_cmp 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1

* Gear integration, because trapezoidal ringing on the 0 V probe moves the
* settled current by several percent at the slow corner.
.option method=gear
.control
save i(vip)
let settle = 0
let overshoot = 0
let started = 1

* one pass for each switch edge, measured from the 50 % point of the edge
foreach edge 1n 1u
  alterparam tedge = $edge
  reset
  tran 2n 12u 0 10n
  let enable_at = 0.5u + $edge / 2

  let final = 0
  meas tran final avg i(vip) from=10u to=12u
  if final < 0.2u
    echo "core: PTAT current still below 0.2 uA at the end of the $edge edge run"
    let const.started = 0
  else
    let band_low = 0.99 * final
    let band_high = 1.01 * final
    let half = 0.5 * final
    meas tran peak_all max i(vip) from=$&enable_at to=12u
    meas tran t_low when i(vip)=$&band_low cross=last
    let t_settled = t_low
    if peak_all > band_high
      meas tran t_high when i(vip)=$&band_high cross=last
      if t_high > t_low
        let t_settled = t_high
      end
    end
    if t_settled - enable_at > const.settle
      let const.settle = t_settled - enable_at
    end
    meas tran t_rise when i(vip)=$&half rise=last
    meas tran peak max i(vip) from=$&t_rise to=12u
    if 100 * (peak - final) / final > const.overshoot
      let const.overshoot = 100 * (peak - final) / final
    end
  end
end

* a core that never started leaves settle_us unprinted, so the row fails
setplot const
if started > 0
  let settle_us = settle * 1e6
  print settle_us
  print overshoot
end
.endc
.end
