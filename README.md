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
facfc2a on 2026-12-21 (8 cores), read from its run folders after 76 minutes,
when every row's runs had finished except the macro bench at ff_hot, and
before the planted faults had run. That run's pending list still lacked the
supply_shift row, which its supply bench misses, so it was bound to end
SIGNOFF FAIL, and the next commit puts the row back in the list. The
transistor rows are on the schematics with the drawn core extracted
(capacitance only), model_agreement compares the real-number model with
those transistors, and the logic and flow rows come from Icarus and the
OpenROAD flow. The drawn core's own configuration passed in the same run
(SIGNOFF PASS: DRC, LVS, core_startup and the layout fault).

| Row | Limit | Measured (tt / ss_cold / ff_hot) | Worst at | Status | From |
|---|---|---|---|---|---|
| residual | at most 2.5 C | 0.89 / 3.01 / 1.84 C | ss_cold, -40 C | missed, pending | schematic, core extracted |
| residual_mismatch (30 samples) | at most 2.5 C | 0.44 to 2.02 C | tt, sample 5 | met | schematic, core extracted |
| untrimmed_spread (stretch) | reported | 2.4 to 49.0 C against the typical line | tt, 30 samples | reported | schematic, core extracted |
| supply_shift | at most 1.5 C | 1.67 / 1.82 / 1.44 C | ss_cold, 27 C | missed at tt and ss_cold, pending | schematic, core extracted |
| wake | at most 4 us | 1.19 / 2.93 / 0.74 us at -40 C, 0.77 / 1.20 / 0.54 us at 125 C | ss_cold, -40 C | met | schematic, core extracted |
| wake_stretch (stretch) | at most 2 us | as wake | ss_cold, -40 C | missed at ss_cold, -40 C | schematic, core extracted |
| startup | at most 4 us | 1.27 / 2.93 / 1.03 us at -40 C, 1.31 / 1.58 / 1.52 us at 125 C | ss_cold, -40 C | met | schematic, core extracted |
| core_startup (drawn core alone) | at most 4 us | 3.61 us worst | ss_cold, 125 C | met | extracted |
| sleep_current | at most 1 uA | 0.0071 uA (ff_hot only) | ff_hot | met | schematic, core extracted |
| active_current | at most 100 uA | 46.7 uA (tt only) | tt | met | schematic, core extracted |
| process_order | at least 10 % | 20.1 % (tt only) | tt | met | schematic |
| process_ring_freq | at most 100 MHz | 34.4 / 19.8 / 53.8 MHz at 125 C | ff_hot, 125 C | met | schematic |
| function_tt, function | done = 1 | 1 / 1 / 0 (tcode 70 / 56 / 92, pcode 265 / 140 / 426) | ff_hot | met at tt and ss_cold, missed at ff_hot (f_P/f_S 1.444 against the bench's band of 0.6 to 1.4), pending | schematic, core extracted |
| model_agreement (model against transistors) | at most 1 C | 0.003 / 0.16 / 0.06 C (model code 4486 / 4444 / 4532) | ss_cold, 27 C | met | model against schematic, core extracted |
| logic_bench (Icarus, on the model) | 0 failed checks | 0 | | met | model and RTL (Icarus) |
| logic_reset (Icarus) | 0 unknown outputs | 0 of 144 reset cases | | met | RTL (Icarus) |
| flow_setup_slack | at least 0 ns | 3.58 ns (ss, 100 C, 1.60 V, 5 % derate) | slow | met | routed netlist |
| flow_hold_slack | at least 0 ns | 0.20 ns (ff, -40 C, 1.95 V, 5 % derate) | fast | met | routed netlist |
| flow_violations | 0 | 0 (routing DRC and antenna) | | met | routed layout |

The planted faults had not run when these figures were read. In the
runs of the sequencer and model branch on 2026-12-20 (R2 of 29 units), the
sum ring wired to the PTAT copy moved error_c to 6.80 C at tt and the
bias-ready time-out counted on the sum ring gave 2 failed checks in the
dead-core case.

The supply bench also prints the core's own figures: I_P/(I_P + I_V) moves
0.11 / 0.13 / 0.10 % over 1.62 to 1.98 V and I_P alone 0.38 / 0.42 / 0.34 %. With both
rings at one current near 20 C the supply shift fell from 8 to 9 C to
0.65 / 0.66 / 0.67 C on the eight-period bench at R2 of 29 units (signoff
sim runs of commit a5c9eb4), but the four-period bench of this run reads
1.67 / 1.82 / 1.44 C, over the limit at tt and ss_cold. The residual is still missed at ss_cold, because the rings bend the
code at -40 C by different amounts at the three corners, and R2 moves every
corner alike (see the design failure notes).

The trim and supply benches take each code from the mean ring periods
rather than counting a full window, and they add 3.6 counts of counting
error to the residual. Each point times four periods of each ring after
0.45 us of settling (0.45 us times 1 + T/125 C above 0 C), at reltol 3e-4
and trtol 1, and prints how far the two halves of each record differ. The
rings pull each other's periods at their beat, so those halves differ by up
to 0.23 % against the 0.05 % that the plan allows, and the codes by up to
about 0.05 % from an eight-period record. Longer records took a whole run
past the 120 minutes that CI allows (see the design failure notes). The full
window is counted by the model, which agrees with these codes within
model_agreement.

By its run folders that run had used 533 run-minutes when it was read, 357
of them in the 33 trim runs, against a budget of 140 run-minutes and an
aim of 30 minutes on 8 cores, and it had run for 76 minutes. Two locking
runs shared the machine at the lowest priority. What is not met, and why,
is in the pending list that CI prints and in the design failure notes under
`doc/`. The crossed corners are in `doc/crossed_corners.rst`, and the
datasheet is `doc/datasheet.rst`.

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
