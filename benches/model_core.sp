Ducat model bench: core currents and VBE at the model's fit points

* The headers, core and bias-ready comparator as in ducat_analog, awake, with
* each ring copy loaded by a stopped ducat_ring. The copies are the rings' own
* currents (1.86 I_P and I_P + I_V). The model bench fills in the points, each a
* temperature and a supply.

* supply and header, awake
Vsup vsup 0 {vdd}
Rsup vsup VDD 1
Vawake awake 0 {vdd}
Xdriver awake 0 0 VDD VDD sleep sky130_fd_sc_hd__inv_2
Xheader VDD VDDA 0 sleep ducat_header
Xheader_p VDD VDDA_P 0 sleep ducat_header
Xheader_s VDD VDDA_S 0 sleep ducat_header

Xcore VDDA 0 sleep ip_ring is_ring ip_cmp iv_cmp ducat_core

* next stages, with ammeters on the ring copies
Vip ip_ring ip_load 0
Vis is_ring is_load 0
Xring_p VDDA_P 0 ip_load 0 ptat_out ducat_ring
Xring_s VDDA_S 0 is_load 0 sum_out ducat_ring
Xready VDDA 0 ip_cmp iv_cmp sleep ready ducat_ready

.control
set numdgt=10
save all

compose point_temps values @TEMPS@
compose point_supplies values @SUPPLIES@

let index = 0
while index lt length(point_temps)
  setplot const
  let temp_c = point_temps[index]
  let supply = point_supplies[index]
  alterparam vdd=$&supply
  reset
  option temp=$&temp_c
  op

  * A failed operating point falls back to a transient one and can leave
  * the core in its zero state, so a point below 0.2 uA stops the run.
  let ip_ring = i(vip)
  let is_ring = i(vis)
  let vbe = v(xcore.e1)
  if ip_ring lt 0.2u
    echo "Error: the core did not start at point $&const.index"
    quit 1
  end
  echo "core $&const.index $&const.temp_c $&const.supply $&ip_ring $&is_ring $&vbe"
  destroy all
  setplot const
  let index = index + 1
end
.endc
.end
