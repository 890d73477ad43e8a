Ducat core currents and their ratio over temperature and supply

* supply, awake through the header
vsupply supply 0 {vdd}
rsupply supply vdd 2
venable enable 0 {vdd}
xdriver enable 0 0 vdd vdd sleep sky130_fd_sc_hd__inv_2
xheader vdd vdda 0 sleep ducat_header
xcore vdda 0 sleep ip_ring is_ring ip_cmp iv_cmp ducat_core

* ring bias diodes, as in the present ring, and the bias-ready comparator
vip ip_ring ip_load 0
vis is_ring is_load 0
xload_p ip_load ip_load 0 0 sky130_fd_pr__nfet_01v8_lvt L=5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_s is_load is_load 0 0 sky130_fd_pr__nfet_01v8_lvt L=5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xready vdda 0 ip_cmp iv_cmp sleep ready ducat_ready

.control
save all

* Vectors that must outlive each operating point are made in the const plot
* before the first analysis, because every op makes a new current plot.
let temps = vector(9) * 20 - 40
let temps[3] = 25
let temps[4] = 45
let temps[5] = 65
let temps[6] = 85
let temps[7] = 105
let temps[8] = 125
let code = vector(9)
let ip_s = vector(5)
let ratio_s = vector(5)
let started = 1
let n = 0
let ip_corner = 0
let leak = 0
let ip_27 = 0
let iv_27 = 0

* injector leak at the corner supply and temperature
* The probe names the lower injector device MS3B (drain on pg), so this needs
* the core's schematic netlist.
op
let const.ip_corner = i(vip)
let const.leak = abs(@m.xcore.xms3b.msky130_fd_pr__nfet_01v8[id])

* A failed operating point falls back to a transient one and can leave the
* core in its zero state, so every point checks I_P against 0.3 uA.

* over temperature at the corner supply
let const.n = 0
foreach t -40 -20 0 25 45 65 85 105 125
  set temp = $t
  op
  let ip = i(vip)
  let is = i(vis)
  if ip lt 0.3u
    let const.started = 0
  end
  let const.code[const.n] = 4096 * ip / is
  let iv = is - ip
  let ratio = ip / is
  echo "temperature $t: ip = $&ip iv = $&iv ratio = $&ratio"
  let const.n = const.n + 1
end

* over the supply at 27 C
set temp = 27
op
let const.ip_27 = i(vip)
let const.iv_27 = i(vis) - i(vip)
let const.n = 0
foreach supply 1.62 1.71 1.8 1.89 1.98
  alter vsupply $supply
  op
  let ip = i(vip)
  let is = i(vis)
  if ip lt 0.3u
    let const.started = 0
  end
  let const.ip_s[const.n] = ip
  let const.ratio_s[const.n] = ip / is
  let ratio = ip / is
  echo "supply $supply: ip = $&ip ratio = $&ratio"
  let const.n = const.n + 1
end

* residual of the ideal-ring code after the line through 25 and 105 C
setplot const
let slope = (code[7] - code[3]) / 80
let residual = (code - (code[3] + slope * (temps - 25))) / slope
print residual

if started gt 0
  let ip_27_ua = ip_27 * 1e6
  let iv_27_ua = iv_27 * 1e6
  let ratio_27 = ip_27 / (ip_27 + iv_27)
  let code_25 = code[3]
  let ip_supply_pct = 100 * (vecmax(ip_s) - vecmin(ip_s)) / mean(ip_s)
  let ratio_supply_pct = 100 * (vecmax(ratio_s) - vecmin(ratio_s)) / mean(ratio_s)
  let ideal_residual_c = vecmax(abs(residual))
  let slope_code_per_c = slope
  let injector_leak_pct = 100 * leak / ip_corner
  print ip_27_ua iv_27_ua ratio_27 code_25
  print ip_supply_pct ratio_supply_pct
  print ideal_residual_c slope_code_per_c
  print injector_leak_pct
else
  echo "core_ratio: I_P below 0.3 uA at some point, the core did not start"
end
.endc
.end
