Ducat header and core start-up from zero state
.param tedge=1n

* supply and enable
vsupply supply 0 {vdd}
rsupply supply vdd 2
venable enable_in 0 pwl(0 0 0.5u 0 {0.5u+tedge} {vdd})
renable enable_in enable 50
xdriver enable 0 0 vdd vdd sleep sky130_fd_sc_hd__inv_2

xheader vdd vdda 0 sleep ducat_header
xcore vdda 0 sleep ip_ring is_ring ip_cmp iv_cmp ducat_core

* next stages: the two rings, stopped, and the bias-ready comparator
vip ip_ring ip_load 0
xring_p vdda 0 ip_load 0 ptat_out ducat_ring
xring_s vdda 0 is_ring 0 sum_out ducat_ring
xready vdda 0 ip_cmp iv_cmp sleep ready ducat_ready

* Gear integration, because trapezoidal ringing on the 0 V probe moves the
* settled current by several percent at the slow corner.
.option method=gear
.control
save i(vip)
let settle = 0
let overshoot = 0
let started = 1

* one pass for each enable edge, measured from the 50 % point of the edge
foreach edge 1n 1u
  alterparam tedge = $edge
  reset
  tran 2n 12u 0 10n
  let enable_at = 0.5u + $edge / 2

  let final = 0
  meas tran final avg i(vip) from=10u to=12u
  if final < 0.2u
    echo "startup: PTAT current still below 0.2 uA at the end of the $edge edge run"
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

    * The header edge lets the copies spike for a few ns before the mirror
    * gate follows VDDA, so the peak is taken after the last rise through
    * half of the final current.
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
