Ducat locking run: f_P/f_S of the two rings over 300 sum-ring periods

* Both rings of ducat_analog run from the core's own copies on their own
* headers, so any pull between them is in the circuit. The corner sets the
* temperature, and make lock steps it by 1 C across the crossing.
* KLU runs the two rings in about 60 % of the time that the default solver takes.
.option klu
.param sum_periods=300
.csparam sum_periods={sum_periods}
.param asleep=0 t_wake=1n t_sleep=1 t_tring_on=50n t_tring_off=2 t_pring_on=1 t_pring_off=2
.include analog_rig.sp

.control
set numdgt=10
save sum_clk ptat_clk vsup

* settings of the trim bench, with a long record
let step = 2n
let settle = 1u
let sum_mid = sum_periods / 2 + 1
let sum_last = sum_periods + 1
let sum_guess = 0
let ptat_guess = 0
let ptat_periods = 0
let tstop = 0
* At reltol 3e-4 the shared time steps of the two rings pulled them toward
* lock in the simulation: at tt, 17 C f_P/f_S read 1.00011 where the rings
* run apart read 1.00090. At 1e-4 the two rings together read 1.00089, so
* the run uses the trim bench's tolerance.
option reltol=1e-4 trtol=1

* A short run gives both periods, so that the long one is sized to 300 sum
* periods rather than to a guess for the slowest corner.
tran $&step 3u
let vhalf = 0.5 * v(vsup)[0]
let sum_pair = 0
let ptat_pair = 0
meas tran sum_pair TRIG v(sum_clk) VAL=$&vhalf TD=$&const.settle RISE=1 TARG v(sum_clk) VAL=$&vhalf TD=$&const.settle RISE=3
meas tran ptat_pair TRIG v(ptat_clk) VAL=$&vhalf TD=$&const.settle RISE=1 TARG v(ptat_clk) VAL=$&vhalf TD=$&const.settle RISE=3
if sum_pair le 0 or ptat_pair le 0
  echo "Error: a temperature ring gave too few edges in the first 3 us"
  quit 1
end
let const.sum_guess = sum_pair / 2
let const.ptat_guess = ptat_pair / 2
setplot const
destroy all

* The PTAT ring is timed over the whole periods that fit in the sum record,
* less one to allow for the guess.
let ptat_periods = floor(sum_periods * sum_guess / ptat_guess) - 1
let ptat_mid = floor(ptat_periods / 2) + 1
let ptat_last = 2 * floor(ptat_periods / 2) + 1
let ptat_periods = ptat_last - 1
let tstop = settle + (sum_periods + 3) * sum_guess * 1.01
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
if sum_first le 0 or sum_second le 0 or ptat_first le 0 or ptat_second le 0
  echo "Error: a temperature ring gave too few edges in the long run"
  quit 1
end
let sum_ns = (sum_first + sum_second) * 1e9 / const.sum_periods
let ptat_ns = (ptat_first + ptat_second) * 1e9 / const.ptat_periods
let ratio = sum_ns / ptat_ns
let sum_drift = 200 * abs(sum_second - sum_first) / (sum_second + sum_first)
let ptat_drift = 200 * abs(ptat_second - ptat_first) / (ptat_second + ptat_first)
let sum_count = const.sum_periods
let ptat_count = const.ptat_periods
print sum_count ptat_count sum_ns ptat_ns ratio sum_drift ptat_drift
.endc
.end
