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

All figures come from one whole run, `signoff run signoff/ducat.toml` on
2026-12-19, on the schematics (no block is drawn yet). Each is the worst over
the corners and temperatures that its row names.

| Row | Limit | Measured | Worst at | Status |
|---|---|---|---|---|
| residual | at most 2.5 C | 6.35 C | ss_cold | missed, pending (1.50 C at tt, 2.52 C at ff_hot) |
| residual_mismatch (30 samples) | at most 2.5 C | 2.46 C | tt, sample 14 | met |
| untrimmed_spread (stretch) | none | 43.9 C | tt, 30 samples | reported |
| residual_stretch | at most 1.5 C | 6.35 C | ss_cold | missed (stretch, gates nothing) |
| supply_shift | at most 1.5 C | 7.45 C | ss_cold, 27 C | missed, pending (I_P moves 2.1 %) |
| wake | at most 4 us | 1.93 us | ss_cold, -40 C | met |
| wake_stretch | at most 2 us | 1.93 us | ss_cold, -40 C | met |
| startup | at most 4 us | 2.01 us | ss_cold, -40 C | met (overshoot up to 118 % at ff_hot, 125 C) |
| sleep_current | at most 1 uA | 0.007 uA | ff_hot | met |
| active_current | at most 100 uA | 42.3 uA | tt, process phase | met (16.6 uA in the temperature phase) |
| process_order | at least 10 % | 20.1 % | tt | met (26.8, 33.5, 40.3 MHz) |
| process_ring_freq | at most 100 MHz | 53.8 MHz | ff_hot, 125 C | met |
| function_tt | done = 1 | 1 | tt | met (tcode 28, pcode 265) |
| function | done = 1 | 1 | every corner | met (tcode 22 and 36, pcode 140 and 426 at ss_cold and ff_hot) |
| model_agreement | at most 1 C | not built | | pending |
| logic_bench, logic_reset | 0 | not built | | pending |
| flow_setup_slack, flow_hold_slack, flow_violations | 0 | not built | | pending |

At window 6 the macro bench measures f_S of 4.89 MHz and f_P/f_S of 0.435 at
tt (3.38 MHz and 0.348 at ss_cold, 6.48 MHz and 0.560 at ff_hot), and tcode
lies within 2 counts of 64 f_P/f_S at every corner. The trim and supply
benches take each code from the mean ring periods (4 sum-ring and 2 PTAT-ring
periods at reltol 1e-4) rather than counting a full window, and they add
3.6 counts of counting error to the residual. What is not met, and why, is in
the pending list that CI prints and in the design failure notes under `doc/`.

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
