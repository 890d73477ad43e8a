# Ducat

Ducat is a duty-cycled temperature and process monitor macro for a SKY130
power-management chip. On each wake it returns a 12-bit temperature code, to be
trimmed at two points for ±2.5 °C over -40 to 125 °C, and a 10-bit process
code, then powers its analog side down again. It runs from 1.62 to 1.98 V.

The temperature is turned into the ratio of two ring-oscillator frequencies. A
self-biased delta-VBE core makes a PTAT current I_P = VT ln(8)/R1 and, through
an lvt replica follower, a current I_V = VBE/R2. One current-starved ring runs
from a copy of I_P and a matched ring from a copy of I_P + I_V. The sequencer
counts the PTAT ring over 2^W periods of the sum ring, so the code is

    D_T = 2^W * f_P / f_S  ~  2^W * I_P / (I_P + I_V)

Ring capacitance, threshold and resistor value cancel to first order in the
ratio. A plain inverter ring counted over 64 periods of the 8 MHz clock gives
the process code. Everything analog sits behind a PMOS header and is powered
only during a conversion.

A conversion starts on a rising en. The sequencer releases sleep, waits for
the bias-ready comparator, lets the bias settle for 1 us, counts the PTAT ring
over 2^W sum-ring periods (W from the window pins, clamped to 4..12), counts
the process ring over 8 us, latches tcode and pcode, raises ready and puts the
analog side back to sleep. A low en puts it to sleep at once, without clk.

```
 VDD ──┬────────────────────────────────────────────────────────────────┐
       │ ducat_header (sleep)                                           │
     VDDA ─┬──────────────┬──────────────────┬──────────────┐           │
           │ ducat_core   │ ducat_ring (x2)   │ ducat_procring│           │
           │  ip_ring ────┼─> PTAT ring ── ptat_out ─┐        │           │
           │  is_ring ────┼─> sum ring  ── sum_out ──┤        │           │
           │  ip_cmp,     │                 proc_out ┤<───────┘           │
           │  iv_cmp ──> ducat_ready ── ready_out ───┤                    │
           │                                         v                    │
           │                      isolation cells (kit lpflow_inputiso0p, on VDD)
           │                                         v                    │
           └── sleep, tring_en, pring_en <──── ducat_seq (SystemVerilog, on VDD) <── clk, rst_n, en, window
                                                     └──> tcode, pcode, ready, error
```

## Results

Every figure below comes from a run of 2026-12-20 on the schematics with the
drawn core extracted (capacitance only), and names its run. A whole
`signoff run` of this state, started by `.ci/run` on a clean clone with
R2 = 29 units, was stopped once its trim bench showed residual_mismatch
missed (2.83 C in sample 16), after the trim and supply benches and one wake
run had finished. R2 was then set to 30 units, and the trim bench was rerun
at tt over its 30 samples. The other rows were not rerun on the final state,
and the runs that give their figures are named.

| Row | Limit | Measured | Worst at | Run | Status |
|---|---|---|---|---|---|
| residual | at most 2.5 C | 6.01 C | ss_cold, -40 C | clean-clone run, R2 = 29 (1.01 C at tt, 1.51 C at ff_hot; 1.15 C at tt with R2 = 30) | missed, pending |
| residual_mismatch (30 samples) | at most 2.5 C | 2.18 C | tt, sample 1 | trim bench at tt, R2 = 30 | met |
| untrimmed_spread (stretch) | none | 40.6 C (worst) | tt, 30 samples | trim bench at tt, R2 = 30, against the typical line of that run (the run printed 45.8 C against the R2 = 29 line) | reported |
| supply_shift | at most 1.5 C | 11.96 C | tt, 27 C | clean-clone run, R2 = 29 (9.38 C at ss_cold, ff_hot not finished) | missed, pending (the core's I_P/(I_P + I_V) moves 0.12 to 0.14 %) |
| wake | at most 4 us | 2.78 us | ss_cold, -40 C | clean-clone run, R2 = 29, the only wake run it finished (1.19 and 1.35 us after 1 and 100 us of sleep) | met there |
| core_startup (drawn core alone) | at most 4 us | 3.71 us | ss_cold, 125 C | `signoff run signoff/ducat_core.toml`, R2 = 30 (SIGNOFF PASS, with DRC, LVS and the layout fault) | met |
| startup, sleep_current, process_ring_freq at the crossings | 4 us, 1 uA, 100 MHz | 3.29 us, 0.007 uA, 46.6 MHz | see the crossed-corner table | `make crossed` | met at every crossing |
| function | done = 1 | 1 | ss_cold | macro bench at ss_cold, R2 = 29 (tcode 27, pcode 140, f_P/f_S 0.416) | met there |
| function_tt, startup, sleep_current, active_current, process_order, process_ring_freq | | not rerun | | | see the note above |
| model_agreement | at most 1 C | not built | | | pending |
| logic_bench, logic_reset | 0 | not built | | | pending |
| flow_setup_slack, flow_hold_slack, flow_violations | 0 | not built | | | pending |

The trim and supply benches take each code from the mean ring periods (4
sum-ring and 2 PTAT-ring periods after 0.5 us, reltol 1e-4) rather than
counting a full window, and they add 3.6 counts of counting error to the
residual. Their own simulation error is still larger than the 0.05 % that
the residual budget books (the convergence run in the design failure notes
moves the codes by up to 0.25 %), and the drift between the halves of each
ring's record (up to 0.26 %) stands in the pending list as a goal. The
first-cut ring is still in the product, and it sets both missed rows. What is
not met, and why, is in the pending list that CI prints and in the design
failure notes under `doc/`. The crossed corners are in
`doc/crossed_corners.rst`.

## Setting up

```
apt-get install tcl make patch
make
```

The first command installs what the Debian image lacks. The second builds the
netlists and the sequencer and runs one conversion of the whole macro at the
typical corner, printing tcode and pcode. `make test` runs what CI runs: the
unit tests, the drawn core, then `signoff run` on every configuration in
`signoff/`.

Longer records are make targets of their own, kept out of CI:

| Target | What it runs |
|---|---|
| `make layout` | draws the core into `build/layout/` (Magic, about two seconds) |
| `make layout-picture` | renders `doc/ducat_core_layout.png` with KLayout |
| `make extract` | the drawn core's match and extracted netlist, for reading |
| `make convergence` | the trim bench at tt and ss_cold with tolerance and step halved and settling and period counts doubled, against the normal settings |
| `make ring-ratio` | the ring ratio error with ideal bias currents over supply and temperature at the three corners (about 15 minutes a corner) |
| `make core-ratio` | the core's currents, their ratio over supply and the curvature left with ideal rings |
| `make crossed` | each block's shortest bench at the crossed corners |

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off. It runs the benches at every corner and judges each figure against the specification. Its last line alone decides, and only SIGNOFF PASS is signed off |
| ngspice 45 | every transistor run, with d_cosim for the sequencer |
| xschem | netlists of the leaf cells |
| Magic | the drawn core, from `layout/ducat_core.tcl` |
| KLayout (Python module) | the picture of the drawn core |
| Icarus Verilog | the sequencer inside ngspice |
| Tcl 8.6 with tcltest | arithmetic on bench results, and its tests |
| GNU make, patch | the build, and planted faults |

The SKY130 kit (sky130A) must be installed under `$PDK_ROOT`.

## Folders

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics |
| `layout/` | the Magic script that draws the core, and the script for its picture |
| `spice/` | `ducat_analog` and the top `ducat`, hand-written SPICE |
| `rtl/` | the sequencer and its co-simulation wrapper |
| `benches/` | ngspice benches and the Tcl scripts that finish their figures |
| `tcl/` | bench arithmetic (trim fit, residual, process step) |
| `tests/` | unit tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (the macro, and the drawn core alone), the locked limits and the pending list |
| `doc/` | design review, design failures, crossed corners, the layout picture |
