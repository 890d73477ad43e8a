Ducat datasheet
===============

Ducat is a duty-cycled temperature and process monitor macro for SKY130. On
each rising edge of ``en`` it powers its analog side, returns a 13-bit
temperature code and a 10-bit process code, and powers the analog side down
again. The temperature code is the count of a ring oscillator running from
1.86 times the PTAT current over 2^W periods of a matched ring that runs
from the PTAT current plus a VBE/R current, so it follows

    D_T = 2^W f_P / f_S  ~  2^W 1.86 I_P / (I_P + I_V)

with I_P = VT ln(8)/R1 from a self-biased delta-VBE core and I_V = VBE/R2.
Ring capacitance, thresholds and the resistor's value cancel to first order,
and because both rings run at the same current near 20 C, so does most of
the part of each ring period that does not scale with its current. The code
rises with temperature by about 12 codes per C at W = 12 and must be trimmed
at two temperatures. The process code is the count of a plain
inverter ring over 64 periods of the 8 MHz clock.

Unless said otherwise, every figure below comes from the whole sign-off run
of commit 71ce636 (``.ci/run`` on a clean clone, 2026-12-21), on the
schematics with the drawn core extracted (capacitance only). The curves
come from the run of 858b68d, which gave the same figures. Figures marked
*model* come from the real-number model at the same corners, and figures
marked *estimate* from a .noise analysis, as said where they appear. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R
and C) and ff_hot (ff, 1.98 V, 125 C, low R and C).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 8 76

   * - Pin
     - Dir
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V. The analog side sits behind internal PMOS headers.
   * - clk
     - in
     - 8 MHz reference clock
   * - rst_n
     - in
     - asynchronous reset, active low. Reset leaves the macro asleep with
       both codes, ready and error at zero.
   * - en
     - in
     - a rising edge starts a conversion. A low level aborts it at once,
       without clk, and keeps the last codes.
   * - window[3:0]
     - in
     - window exponent W, sampled at the start and clamped to 4..12
   * - tcode[12:0]
     - out
     - PTAT-ring count over 2^W sum-ring periods, saturating at 8191
   * - pcode[9:0]
     - out
     - process-ring count over 64 clk periods, saturating at 1023
   * - ready
     - out
     - codes valid. Cleared when the next conversion starts.
   * - error
     - out
     - bias-ready or ring time-out. Cleared when the next conversion starts.

All outputs change on the rising edge of clk, except that a low ``rst_n``
clears them at once. A low ``en`` or ``rst_n`` also powers the analog side
down at once, without clk. The sequencer starts on the level of ``en`` once it
has passed the synchroniser, not on an edge, so a ``rst_n`` released while
``en`` is already high starts a conversion, just as a rising ``en`` does.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - Min
     - Typical
     - Max
   * - Supply VDD
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Junction temperature
     - -40 C
     -
     - 125 C
   * - clk frequency
     -
     - 8 MHz
     -

Conversion sequence
-------------------

#. ``en`` passes a two-flop synchroniser. On its rising edge the sequencer
   clears ready and error, samples ``window`` and releases the header.
#. The core starts and the bias-ready comparator rises once the PTAT current
   is up. The sequencer waits for it through a second synchroniser. If it has
   not come 128 clk periods (16 us) after the edge, error is raised and the
   macro goes back to sleep.
#. After bias-ready the bias settles for 32 clk periods (4 us), because
   bias-ready only says that the PTAT current has passed a quarter of the
   VBE/R current, and the core can still be in its start-up overshoot then.
   Then both temperature rings start, and the PTAT ring is counted over 2^W sum-ring
   periods. Start and stop of the count pass the same synchroniser, so the
   count is exact to one PTAT period. If the count has not closed
   2^(W+3) + 64 clk periods after the rings started, error is raised.
#. The temperature rings stop and the process ring is counted over 64 clk
   periods (8 us). If that count has not closed 128 clk periods after the
   ring started, error is raised.
#. tcode and pcode are latched, ready rises and the analog side is powered
   down.

A low ``en`` at any point returns the sequencer to idle with the analog side
asleep and the old codes kept. The wake time from the ``en`` edge to
bias-ready is the specification's wake row:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Enable to bias-ready (us)
     - tt
     - ss_cold
     - ff_hot
   * - -40 C
     - 1.19
     - 2.96
     - 0.74
   * - 125 C
     - 0.76
     - 1.19
     - 0.54

Each figure is the worst of three wakes of a burst (from zero state, after
1 us and after 100 us of sleep). The limit is 4 us.

.. image:: datasheet_wake.png
   :alt: The first wake at tt, -40 C: en, sleep, VDDA and bias_ready

Temperature code
----------------

.. image:: datasheet_code.png
   :alt: Code and error after trim against temperature at the three corners

The left plot shows the code at W = 12 against temperature, the right one
the error left after a straight line through the codes at 25 and 105 C. Each
code is 4096 times the ratio of the mean ring periods of settled rings on
transistors, not a counted window. The residual row adds a counting error of
3.6 codes to these curves.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
   * - Code at 25 C, W = 12
     - 4197.1
     - 4161.1
     - 4231.5
   * - Slope (codes per C)
     - 12.18
     - 11.50
     - 12.96
   * - Residual after trim, counting included (C, limit 2.5)
     - 0.52
     - 3.40
     - 1.69
   * - Code shift over 1.62 to 1.98 V at 27 C (C, limit 1.5)
     - 0.87
     - 0.84
     - 0.86

Over 30 mismatch samples at tt the residual after trim is at most
1.96 C. Untrimmed, the samples lie 2.4 to 30.9 C from the typical
transfer line, so every part must be trimmed. The samples are timed at
-40, 25, 105 and 125 C, without the corner runs' 65 C point.

The residual at ss_cold misses the specification: the code at -40 C lies
3.09 C under the trim line there, while at tt and ff_hot it lies 0.08 and
1.41 C over it, because the part of the rings' delay that does not scale
with their current bends the code differently at each corner where the two
ring currents part (at -40 C the PTAT ring runs about 18 % below the sum
ring's current). The code moves by 0.84 to 0.87 C over the supply at the
three corners, within the 1.5 C limit, because both rings run at one
current near 20 C and the core holds I_P/(I_P + I_V) within 0.11 to
0.14 % over the supply.

.. image:: datasheet_supply.png
   :alt: Code shift against supply at 27 C at the three corners

Resolution
~~~~~~~~~~

One count at W = 12 is 1/12.2 C, about 0.08 C. The rings' period
jitter adds to this. ngspice has no periodic noise analysis and its devices
are silent in transient, so the jitter is an *estimate* from a .noise
analysis of the core and each ring's bias chain, weighted by the window's
averaging and integrated from 1 Hz (``make noise``, run on commit 858b68d
on 2026-12-21, schematic with the drawn core extracted). At W = 12 it
gives 1.95 / 1.77 / 2.23 codes rms at tt (27 C), ss_cold (-40 C) and
ff_hot (125 C), or 0.16 / 0.15 / 0.17 C rms at each corner's slope. The
rings' ten starving devices are left out of it, which the deck's comment
estimates at a tenth of the bias chain's variance. Shorter windows lose
resolution in proportion to 2^W.

Window, conversion time and energy
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table is computed from the sum-ring period at 25 C of the typical trim
run, the first wake at tt, -40 C, and the analog currents of the active
bench (``make plots`` writes it to build/plots/window.csv). The energy is
that of the analog side at 1.8 V. The sequencer's own energy is not included.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - W
     - Conversion time (us)
     - Analog energy (nJ)
   * - 4
     - 18.3
     - 1.11
   * - 5
     - 21.8
     - 1.25
   * - 6
     - 28.7
     - 1.53
   * - 7
     - 42.6
     - 2.08
   * - 8
     - 70.4
     - 3.19
   * - 9
     - 125.9
     - 5.42
   * - 10
     - 236.9
     - 9.87
   * - 11
     - 458.9
     - 18.77
   * - 12
     - 902.9
     - 36.57

Currents
--------

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Quantity
     - Value
     - Limit
   * - Temperature phase (core, both rings, comparator), tt
     - 22.3 uA
     -
   * - Process phase (core, process ring), tt
     - 46.3 uA
     - 100 uA
   * - Asleep, ff, 1.98 V, 125 C
     - 0.012 uA
     - 1 uA

A conversion at W = 12 takes about 903 us and 36.6 nJ from the analog
side, so a part read once a second at W = 12 draws on average about
20 nA from the analog side, plus its sleep current.

Trim procedure
--------------

The code is linear in temperature to within the residual above, but its
offset and slope vary from part to part. Firmware stores two codes taken at
known temperatures, T1 = 25 C and T2 = 105 C in production, both at W = 12,
and converts a reading D by

    T = T1 + (T2 - T1) (D - D1) / (D2 - D1)

For example, a typical part (tt, 1.8 V) gives D1 = 4197 and D2 = 5172 in
the trim run, so its slope is 12.19 codes per C. A later reading of
D = 4684 then means T = 25 + 80 (4684 - 4197) / (5172 - 4197) = 65.0 C,
where the trim run's own point was 65 C. Averaging four conversions at each
trim temperature lowers the noise of the stored codes. Trim at the supply
that the part will run at, because the code moves with the supply (see
above).

Process code
------------

.. image:: datasheet_process.png
   :alt: Process code of the ss, tt and ff sections at 27 C and 1.8 V

The process ring runs from VDDA behind the core's header, with two or three
minimum-length devices in series in each pull path. At 27 C and 1.8 V the ss,
tt and ff sections of the kit give pcode 214, 268 and 322, so
adjacent corners are 20.1 % apart (limit 10 %). The ring stays below 100 MHz
at every corner and temperature (53.8 MHz at ff_hot, 125 C), and
the process code also moves with temperature, so it is best read together
with the trimmed temperature.

Real-number model
-----------------

A real-number SystemVerilog model (model/ducat_model.sv) follows the core's
equations and the rings' frequency against current and supply, with its
parameters taken from block runs at the same corner. At window 12 and 27 C
its code agrees with the transistors within 0.050 / 0.042 / 0.053 C at tt /
ss_cold / ff_hot (limit 1 C, model bench in the same run). The
sequencer's self-checking testbench runs on it with the slowest and fastest
ring frequencies of the corners, and passes every check (logic bench).

Layout
------

.. image:: ducat_core_layout.png
   :alt: The drawn core

The core (nine pnp units in a 3x3 common centroid with Q1 in the centre, the
weak-inversion pair and mirrors interdigitated with dummies, R1 and R2 as
interleaved res_high_po segments, guard rings) is drawn by a Magic script and
measures 124.4 um by 235.7 um (29318 um2). It is DRC clean and matches its
schematic in LVS. The rings, the comparator, the headers and the isolation
cells are not drawn yet.

The sequencer goes through the stock sky130_fd_sc_hd flow. It routes with no
violation, and its worst setup and hold slacks are 3.58 ns and 0.20 ns at
ss, 100 C, 1.60 V and ff, -40 C, 1.95 V with a 5 % derate (the kit's slow
Liberty files stop at 100 C). It passes the reset test in Icarus with no
unknown output.
