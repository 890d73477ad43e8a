# Ducat

Ducat is a duty-cycled temperature and process monitor macro for a SKY130
power-management chip. On each wake it returns a 13-bit temperature code, to be
trimmed at two points for ±2.5 °C over -40 to 125 °C, and a 10-bit process
code, then powers its analog side down again. It runs from 1.62 to 1.98 V.

The temperature is turned into the ratio of two ring-oscillator frequencies. A
self-biased delta-VBE core makes a PTAT current I_P = VT ln(8)/R1 and, through
an lvt replica follower, a current I_V = VBE/R2. One current-starved ring runs
from 1.86 units of the core's I_P copy and a matched ring from a copy of
I_P + I_V, so that both run at the same current near 20 C. The sequencer
counts the PTAT ring over 2^W periods of the sum ring, so the code is

    D_T = 2^W * f_P / f_S  ~  2^W * 1.86 I_P / (I_P + I_V)

Ring capacitance, threshold and resistor value cancel to first order in the
ratio, and so does the part of each ring period that does not scale with its
current, where the two currents are equal. At W = 12 the code runs from about
3400 at -40 C to 5400 at 125 C, about 12 codes per C. A plain inverter ring
counted over 64 periods of the 8 MHz clock gives the process code. Everything
analog sits behind PMOS headers and is powered only during a conversion: one
for the core, the process ring and the comparator, and one for each
temperature ring, so that the rings do not pull each other through a shared
supply.

A conversion starts on a rising en. The sequencer releases sleep, waits for
the bias-ready comparator, lets the bias settle for 4 us (32 clk periods),
counts the PTAT ring over 2^W sum-ring periods (W from the window pins,
clamped to 4..12), counts the process ring over 8 us, latches tcode and
pcode, raises ready and puts the analog side back to sleep. A low en puts it
to sleep at once, without clk.

```
 VDD ──┬──────────────────────┬───────────────────┐
       │ ducat_header (sleep) │ ducat_header      │ ducat_header
     VDDA                   VDDA_P              VDDA_S
       │ ducat_core           │                   │
       │  ip_ring ──────────> PTAT ring ─────────┼──────── ptat_out ───┐
       │  is_ring ──────────────────────────────> sum ring ─ sum_out ──┤
       │ ducat_procring ──────────────────────────────── proc_out ─────┤
       │  ip_cmp, iv_cmp ──> ducat_ready ─────────────── ready_out ────┤
       │                                                               v
       │            isolation cells (kit lpflow_inputiso0p, on VDD)
       │                                                               v
       └── sleep, tring_en, pring_en <── ducat_seq (SystemVerilog, on VDD) <── clk, rst_n, en, window
                                              └──> tcode, pcode, ready, error
```

## Results

Every figure below comes from one run, `.ci/run` on a clean clone of commit
71ce636 on 2026-12-21 (8 cores). It took 23 minutes (1405 s) and 126.7
run-minutes by the start and end times of its run folders, 69.9 of them
in the 33 trim runs, within the aim of 30 minutes and the budget of 140
run-minutes. It ended SIGNOFF OPEN: the one row it misses, residual at
ss_cold, is on the pending list. The run of the commit before it,
858b68d, gave the same figure for every row but the untrimmed spread,
which the typical transfer line written again from that run moved by
under 0.1 C (24 minutes, 129.5 run-minutes). The clean-clone run of
a0383f1, which changed documents only, gave the same figure for every row
but took 49 minutes (2955 s) and 284.1 run-minutes on a slower host, so the
CI budget stands in the pending list (ci_time). The transistor rows are on the
schematics with the drawn core extracted (capacitance only),
model_agreement compares the real-number model with those transistors,
and the logic and flow rows come from Icarus and the OpenROAD flow. The
drawn core's own configuration passed in the same run (SIGNOFF PASS: DRC,
LVS, core_startup and the layout fault).

| Row | Limit | Measured (tt / ss_cold / ff_hot) | Worst at | Status | From |
|---|---|---|---|---|---|
| residual | at most 2.5 C | 0.52 / 3.40 / 1.69 C | ss_cold, -40 C | missed at ss_cold, pending | schematic, core extracted |
| residual_mismatch (30 samples) | at most 2.5 C | 0.49 to 1.96 C | tt, sample 17 | met | schematic, core extracted |
| untrimmed_spread (stretch) | reported | 2.4 to 30.9 C against the typical line | tt, 30 samples | reported | schematic, core extracted |
| residual_stretch (stretch) | at most 1.5 C | as residual | ss_cold, -40 C | missed at ss_cold and ff_hot | schematic, core extracted |
| supply_shift | at most 1.5 C | 0.87 / 0.84 / 0.86 C | tt, 27 C | met | schematic, core extracted |
| wake | at most 4 us | 1.19 / 2.96 / 0.74 us at -40 C, 0.76 / 1.19 / 0.54 us at 125 C | ss_cold, -40 C | met | schematic, core extracted |
| wake_stretch (stretch) | at most 2 us | as wake | ss_cold, -40 C | missed at ss_cold, -40 C | schematic, core extracted |
| startup | at most 4 us | 1.27 / 2.95 / 1.02 us at -40 C, 1.30 / 1.57 / 1.51 us at 125 C | ss_cold, -40 C | met | schematic, core extracted |
| core_startup (drawn core alone) | at most 4 us | 3.60 us worst | ss_cold, 125 C | met | extracted |
| sleep_current | at most 1 uA | 0.012 uA (ff_hot only) | ff_hot | met | schematic, core extracted |
| active_current | at most 100 uA | 46.3 uA (tt only; 22.3 uA in the temperature phase) | tt | met | schematic, core extracted |
| process_order | at least 10 % | 20.1 % (tt only; pcode 214 / 268 / 322 for the ss / tt / ff sections) | tt | met | schematic |
| process_ring_freq | at most 100 MHz | 34.4 / 19.8 / 53.8 MHz at 125 C | ff_hot, 125 C | met | schematic |
| function_tt, function | done = 1 | 1 / 1 / 1 (tcode 66 / 53 / 86, pcode 265 / 140 / 426, f_P/f_S 1.031 / 0.824 / 1.350) | | met | schematic, core extracted |
| model_agreement (model against transistors) | at most 1 C | 0.050 / 0.042 / 0.053 C (model code 4221 / 4184 / 4257) | ff_hot, 27 C | met | model against schematic, core extracted |
| logic_bench (Icarus, on the model) | 0 failed checks | 0 | | met | model and RTL (Icarus) |
| logic_reset (Icarus) | 0 unknown outputs | 0 | | met | RTL (Icarus) |
| flow_setup_slack | at least 0 ns | 3.58 ns (ss, 100 C, 1.60 V, 5 % derate) | slow | met | routed netlist |
| flow_hold_slack | at least 0 ns | 0.20 ns (ff, -40 C, 1.95 V, 5 % derate) | fast | met | routed netlist |
| flow_violations | 0 | 0 (routing DRC and antenna) | | met | routed layout |

In the same run all three planted faults were caught: the sum ring wired to
the PTAT copy moved model_agreement to 7.7 to 12.4 C, the bias-ready
time-out counted on the sum ring gave 2 failed checks of the logic bench,
and the start-up that never turns on left three of the six startup runs
without a settling time.

The supply bench also prints the core's own figures: I_P/(I_P + I_V) moves
0.12 / 0.14 / 0.11 % over 1.62 to 1.98 V and I_P alone 0.38 / 0.44 /
0.35 %. The residual is missed at ss_cold, because the rings bend the code
at -40 C by different amounts at the three corners (3.09 C under the trim
line at ss_cold, 0.08 and 1.41 C over it at tt and ff_hot), and R2 moves
every corner alike (see the design failure notes).

The trim and supply benches take each code from the mean ring periods
rather than counting a full window, and the residual rows add 3.6 counts
of counting error. Each point's run at reltol 1e-4 and trtol 1 is stopped
once four periods of each ring are timed after settling (0.5 us up to 0 C,
rising to 0.7 us at 125 C), and resumed for eight, then sixteen periods
while the two halves of either ring's record differ by more than 0.05 %;
past that the bench ends with an error. In this run 148 of the 150
records of the trim and supply runs ended at four periods and two at
eight, and the halves differed by at most 0.046 %. The corner runs time
-40, 25, 65, 105 and 125 C, the mismatch samples leave out 65 C, and the
supply bench times 1.62, 1.8 and 1.98 V at 27 C (design failure notes).
The convergence run (`make convergence` on 858b68d: tolerance and step
halved, settling and period counts doubled) moves the codes by at most
0.017 %, and the locking run (`make lock` on 8ce37e5) finds no pull of one
ring on the other beyond 0.003 % at their crossing (design failure notes). The full window is counted by the model, which agrees with
these codes within model_agreement.

What is not met, and why, is in the pending list that CI prints and in the
design failure notes under `doc/`. The crossed corners are in
`doc/crossed_corners.rst`, and the datasheet is `doc/datasheet.rst`.

## Setting up

```
apt-get install tcl make patch
make
```

The first command installs what the Debian image lacks. The second builds the
netlists, the drawn core and the sequencer and runs one conversion of the
whole macro at the typical corner, printing tcode and pcode. It says so before
ngspice starts, because the run prints nothing for about four minutes.
`make test` runs what CI runs: the unit tests, then `signoff run` on every
configuration in `signoff/` (the macro and the drawn core). CI then prints
the pending list and the run-minutes of every signoff run folder
(`make run-minutes` prints them for the last run).

Longer records are make targets of their own, kept out of CI:

| Target | What it runs |
|---|---|
| `make layout` | draws the core into `build/layout/` (Magic, about two seconds) |
| `make layout-picture` | renders `doc/ducat_core_layout.png` with KLayout |
| `make extract` | the drawn core's match and extracted netlist, for reading |
| `make logic-corners` | the logic bench's slowest and fastest model parameter sets (`benches/logic_corners.svh`) from the model bench at ss_cold and ff_hot |
| `make convergence` | the trim bench at tt and ss_cold with tolerance and step halved and settling and period counts doubled, against the normal settings |
| `make trim-nine` | the trim bench at nine temperatures at tt and ss_cold, against the five that CI runs |
| `make lock` | both rings of the macro over 300 sum-ring periods at 1 C steps across their crossing (`LOCK_TT_TEMPS`, `LOCK_SS_COLD_TEMPS`), at tt and ss_cold, at reltol 1e-4, about 35 minutes of one core a step with six at once |
| `make ring-ratio` | the ring ratio error with ideal bias currents over supply and temperature at the three corners (about 15 minutes a corner) |
| `make core-ratio` | the core's currents, their ratio over supply and the curvature left with ideal rings |
| `make crossed` | each block's shortest bench at the crossed corners, and the supply bench at each process and R and C of them |
| `make noise` | the code noise estimate from .noise at the three corners |
| `make flow` | the sequencer through the stock OpenROAD flow into `build/flow` (about three minutes) |
| `make plots RUN_NAME='...'` | the datasheet's curves from a whole run's logs (needs matplotlib: `pip install matplotlib`) |

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off. It runs the benches at every corner and judges each figure against the specification. Its last line alone decides, and only SIGNOFF PASS is signed off |
| ngspice 45 | every transistor run, with d_cosim for the sequencer |
| xschem | netlists of the leaf cells |
| Magic | the drawn core, from `layout/ducat_core.tcl` |
| KLayout | the picture of the drawn core (Python module), and the GDS of the sequencer in the flow |
| Icarus Verilog | the sequencer inside ngspice, the real-number model, the sequencer's testbench and reset test |
| OpenROAD flow scripts, Yosys, OpenROAD, OpenSTA | the sequencer through the sky130_fd_sc_hd flow and its timing at the slow and fast corners |
| matplotlib | the datasheet's plots (`make plots` only, not CI) |
| Tcl 8.6 with tcltest | arithmetic on bench results, and its tests |
| GNU make, patch | the build, and planted faults |

The SKY130 kit (sky130A) must be installed under `$PDK_ROOT`, and the
OpenROAD flow scripts under `$FLOW_HOME`.

## Folders

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics |
| `layout/` | the Magic script that draws the core, and the script for its picture |
| `spice/` | `ducat_analog` and the top `ducat`, hand-written SPICE |
| `rtl/` | the sequencer and its co-simulation wrapper |
| `model/` | the real-number model of `ducat_analog` |
| `flow/` | the sequencer's flow settings, constraints and timing script |
| `benches/` | ngspice benches and the Tcl scripts that finish their figures |
| `tcl/` | bench arithmetic (trim fit, residual, process step, model fit, report reading) |
| `tests/` | unit tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (the macro, and the drawn core alone), the locked limits and the pending list |
| `doc/` | datasheet and its plots (scripts in `doc/plots/`), design review, design failures, crossed corners, the layout picture |
