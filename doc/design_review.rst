Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it and read only the specification and the plan. They worked concrete cases
through the plan, and every finding below changed it. No requirement was
eased. The last column names the row, bench or test that covers each finding,
and says where that row is still unmet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Supply bench at tt, 27 C, 1.62 to 1.98 V. In a four-transistor core the
       mirror output and the non-diode NMOS both see the supply, and with the
       kit's DIBL parameters the code moves by about 13 C against 1.5 C.
     - serious
     - The core holds I_P within 0.3 % over the supply range by its own
       structure (self-cascoded long devices). True cascodes stay on the
       output copies. The first cut reached 2.05 %; the present core
       holds I_P within about 0.4 % and I_P/(I_P + I_V) within about
       0.15 %, and with both rings at one current near 20 C the code moves
       by under 1.1 C over the supply at every locked and crossed corner.
     - supply_shift at every corner, with the I_P shift printed by the supply
       bench (ip_shift_pct)
   * - R2
     - Trim bench at -40 C with the fit at 25 and 105 C. R2/R1 of 10.5 and the
       replica follower's changing current density leave -1.8 to -2.2 C of
       curvature, 2.6 to 3.0 C with rings and counting.
     - moderate
     - R2/R1 is set in simulation with the follower included, and the budget
       books 0.5 C of curvature.
     - residual at every corner, residual_mismatch over 30 samples
   * - R3
     - Macro bench at window 6. A band of 10 to 90 % of full scale fails a
       working macro (tcode is 23 to 40), and a band against 2^W passes a sum
       ring wired to I_V alone.
     - serious
     - done needs the measured f_P/f_S in 0.6 to 1.4 (0.3 to 0.7 before the
       PTAT ring moved to a 2:1 copy), tcode within 2 counts of 64 f_P/f_S
       and pcode within 2 counts of 8 us times the measured process ring
       frequency, all from the same run.
     - function_tt and function (macro bench)
   * - R4
     - Active bench in the process phase. Minimum-length inverters draw 63 to
       88 uA whatever their load, which puts the phase near 100 uA.
     - moderate
     - Two or three minimum-length devices in series in each pull path (about
       30 uA), temperature-ring bias off in that phase, header sized for 50 uA.
     - active_current and process_ring_freq
   * - R5
     - A planted sequencer fault that drops the window-gate synchroniser moves
       start and stop alike, so no passing item fails.
     - serious
     - The planted logic fault is a bias-ready time-out counted on the sum ring,
       which hangs the sequencer on a dead core.
     - the planted fault tests/faults/bias_timeout_on_sum_ring.patch,
       caught by logic_bench in its dead-core case
   * - R6
     - Rings stopped when the clk domain saw the window close, before the PTAT
       gate closed, so the sequencer waited for a gate that could not fall or
       latched a short count.
     - serious
     - The PTAT gate is synchronised back into clk, the rings stop only after
       both gates have closed, and the time-out is 2^(W+3) + 64 clk periods.
     - macro bench at window 6 (function_tt, function), and logic_bench at
       windows 4 and 12 with the slowest and fastest rings and a dead PTAT
       or sum ring (time-out at 2^(W+3) + 64 clk periods)
   * - R7
     - The sum-ring bias tied to ip_ring inside ducat_analog never reached the
       model figure, because the model's transistor reference ran the core and
       rings alone.
     - moderate
     - The transistor side of model_agreement runs ducat_analog with the
       temperature rings on.
     - model_agreement at every corner, and the planted fault
       tests/faults/sum_ring_miswire.patch, which moves error_c to about
       320 C
   * - R8
     - en falls during the temperature phase and clk stops 100 ns later. The
       synchroniser never sees the fall and the macro stays powered.
     - moderate
     - A low en asserts sleep and clears the conversion state asynchronously.
       Its release still passes the synchroniser.
     - macro bench sleep check at the end of a conversion, and the
       logic_bench cases that drop en in each phase and stop clk 100 ns after
       en falls
   * - R9
     - Counting 4096 sum periods on transistors at nine temperatures takes 18
       to 46 minutes a run, and shorter windows are too coarse.
     - serious
     - The trim and supply benches take each code as 4096 times the ratio of
       interpolated mean periods of settled rings, and add the worst-case
       counting error of 3.6 counts. The plan asked for about 32 periods of
       each ring. The benches time four periods of each ring, more where the
       halves of a record disagree (R18), because ring periods need reltol
       1e-4 and 32 periods there made one trim run take about 25 minutes.
     - residual, residual_mismatch and supply_shift, model_agreement (the
       model counts the full window at W = 12 against the transistors' code),
       and the CI time that .ci/run prints (24 minutes on 8 cores in the
       whole run of 858b68d)
   * - R10
     - Supply bench at every corner, 27 C. The code moves 6.9 to 7.5 C
       against 1.5 C, and with ideal currents the ring ratio error
       e = f(1 uA)/f(2 uA)/0.5 - 1 runs from +2.37 % at 1.62 V to -0.19 % at
       1.98 V at tt. At ss_cold the rings bend the code by about 4.5 C at
       -40 C.
     - serious
     - Every starving device conducts all the time at its diode's drain
       voltage, in five stages. Target: e moves by at most 0.15 % over the
       supply at each corner, and bends the code by at most 0.5 C over
       temperature.
     - supply_shift and residual at every corner, and the ring diagnostic
       (``make ring-ratio``) recorded in the design failure notes.
       supply_shift is met since both rings run at one current (R15);
       residual is still missed at ss_cold (pending), and the comparator
       ring that holds the bend is kept out of the product by its
       simulation cost.
   * - R11
     - Trim bench at ss_cold and ff_hot, -40 C, and the supply bench. The
       core's nfet pair (effective W/L of 3.6) is not in weak inversion, its
       drain difference swings with temperature and gives a pair offset of
       up to 3 mV, and I_P moves 2.05 % over the supply.
     - serious
     - Pair units deep in weak inversion, matched devices at equal drain
       voltages, pair offset within 0.3 mV over temperature, and
       I_P/(I_P + I_V) within 0.15 % over the supply at each corner.
     - residual and supply_shift at every corner, with the core's own ratio
       shift printed by the supply bench (ratio_shift_pct), and the core
       diagnostic (``make core-ratio``)
   * - R12
     - Trim bench over 30 samples at tt. The code at 25 C spreads by 5.6 %,
       the untrimmed error reaches 44 C and residual_mismatch is met at
       2.46 C, inside the benches' own numerical error.
     - serious
     - The devices that set the ratio get the area or inversion level that
       matching needs, with pfet_01v8_lvt kept out of weak inversion where
       it sets the ratio.
     - residual_mismatch over 30 samples and untrimmed_spread (printed),
       and the mismatch runs of the core and ring diagnostics in the design
       failure notes, which name the core's I_P as the largest contributor.
       The spread is not yet brought toward 10 C.
   * - R13
     - Trim and supply benches. Each code came from 2 PTAT-ring and 4
       sum-ring periods at reltol 1e-4, and the code moved by about 5 counts
       (0.9 C) with the tolerance and the time step.
     - serious
     - Settling, period count, tolerance and step are chosen by a recorded
       convergence run so that the code's simulation error stays within
       0.05 %, and a run whose successive periods still drift beyond that
       is not taken as settled (see R18).
     - the convergence run (``make convergence``) in the design failure
       notes, and the 0.05 % bound on the halves of each record, which the
       trim and supply benches enforce (see R18)
   * - R14
     - Wake at ss_cold, -40 C, for any conversion after the first of a
       burst. After 1 us of sleep the start-up node kept up to 0.6 V and
       bias-ready took 3.86 us, against 1.93 us from zero state.
     - serious
     - A sleep input to the core holds its inner nodes while asleep. The
       wake bench wakes the macro from zero state, after 1 us and after
       100 us of sleep, and takes the worst.
     - wake and wake_stretch at every corner and both temperature ends
   * - R15
     - Supply bench at every corner, 27 C: the code moved 8.60 / 7.95 /
       9.15 C (tt / ss_cold / ff_hot) against 1.5 C while the core's own
       I_P/(I_P + I_V) moved only 0.10 to 0.14 %. Trim bench at ss_cold:
       the -40 C code lay 5.05 C under the trim line (residual 5.64 C).
     - serious
     - Each stage delay holds a part that does not scale with 1/I, and the
       PTAT ring ran at half the sum ring's current, so that part did not
       cancel. The PTAT ring now runs from 1.86 units of the core's cascoded
       I_P copy, which with R2 of 34 units puts both rings at the same
       current near 20 C, and tcode has 13 bits.
     - supply_shift at every corner, and residual at every corner (still
       missed at ss_cold, where the rings bend the code differently from
       the other corners; pending), residual_mismatch
   * - R16
     - The R15 fix at the temperature where f_P = f_S. Two rings at the
       same frequency on one VDDA can pull each other into lock, which
       flattens the code there, and the trim and supply benches time only
       four periods.
     - serious
     - Each ring keeps its own bias branch from its own cascoded copy and
       now a header of its own, so the rings meet only through the supply
       pin and the core. Their pull at the beat, up to 0.05 % of a period
       on the shared header, sets the record length of the trim and supply
       benches. The lock that the first locking run showed at the crossing
       came from the simulator's shared time steps at reltol 3e-4, not from
       the circuit (design failure notes).
     - the locking run (``make lock``, reltol 1e-4) in the design failure
       notes: +0.0013 % at tt and -0.0023 % at ss_cold against 0.03 %
   * - R17
     - Macro at ss_cold, 125 C. bias_ready only says that I_P has passed
       I_V/4; it rose 1.11 us after en while the drawn core reached 1 % of
       its final current 3.63 us after its supply rose, so the rings
       started about 1.6 us before the bias had settled.
     - moderate
     - The sequencer waits 32 clk periods (4 us) after bias_ready before it
       starts the rings. The macro bench compares f_P/f_S over the two
       halves of its window.
     - function_tt and function (macro bench), the logic bench's phase
       timing
   * - R18
     - Every trim run: the halves of a record drifted by up to 0.137 %
       against 0.05 %, the two goals meant to bound it were never measured
       in a configuration of kind models, and CI took 44 to 63 minutes on
       8 cores (about 280 run-minutes).
     - serious
     - Five temperature points, the goals removed, and settling longer when
       hot. Each point's run is stopped once four periods of each ring are
       timed, and resumed for eight, then sixteen periods while the halves
       of either ring differ by more than 0.05 %. Past that the bench ends
       with an error. The benches run at reltol 1e-4, because at 3e-4 the
       step placement alone moved single periods by up to 0.07 %. Settling
       from 0.5 us keeps nearly every record at four periods. The budget is
       met by the benches' structure: kit buffers load the rig's outputs as
       in the macro netlist, mismatch samples leave out 65 C, the supply
       bench times the ends and middle of its range, the macro bench stops
       1 us after ready, and the wake bench's clock stops during its long
       sleep. The whole runs of 858b68d and 71ce636 took 24 and 23 minutes
       on 8 cores and 129.5 and 126.7 run-minutes.
     - the benches themselves, the convergence run and the nine-point
       comparison in the design failure notes, and the wall time and
       run-minutes that .ci/run prints
   * - R19
     - ss, 1.62 V, -40 C operating point of the drawn core: the replica's
       upper device MN3B sits 1.4 VT into triode, and MP1B, MNA and MP2B
       keep 0.4 to 0.8 VT against the 4 VT of the plan.
     - moderate
     - Not fixed. A lower cascode bias that met the headroom started in
       5.7 us, over the 4 us limit.
     - supply_shift at ss_cold, core_startup, and the pending list
       (core_headroom)
   * - C1
     - Trim bench at sf, 1.62 V, -40 C. The residual fails, yet the crossed
       corners notes said no row fails.
     - moderate
     - The notes now state the failure and its cause.
     - Crossed corners, Results, and the pending list (core_headroom)
