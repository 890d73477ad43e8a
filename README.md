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

RESULTS_TABLE

## Setting up

```
apt-get install tcl make patch
make
```

The first command installs what the Debian image lacks. The second builds the
netlists and the sequencer and runs one conversion of the whole macro at the
typical corner, printing tcode and pcode. `make test` runs what CI runs: the
unit tests, then `signoff run` on every configuration in `signoff/`.

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off. It runs the benches at every corner and judges each figure against the specification. Its last line alone decides, and only SIGNOFF PASS is signed off |
| ngspice 45 | every transistor run, with d_cosim for the sequencer |
| xschem | netlists of the leaf cells |
| Icarus Verilog | the sequencer inside ngspice |
| Tcl 8.6 with tcltest | arithmetic on bench results, and its tests |
| GNU make, patch | the build, and planted faults |

The SKY130 kit (sky130A) must be installed under `$PDK_ROOT`.

## Folders

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics |
| `spice/` | `ducat_analog` and the top `ducat`, hand-written SPICE |
| `rtl/` | the sequencer and its co-simulation wrapper |
| `benches/` | ngspice benches and the Tcl scripts that finish their figures |
| `tcl/` | bench arithmetic (trim fit, residual, process step) |
| `tests/` | unit tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures |
