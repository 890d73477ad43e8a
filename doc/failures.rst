Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Runs
are on the schematics unless an entry says otherwise.

Core settled current off by 10 % at ss, -40 C
   The trapezoidal integrator left the settled current through the 0 V probe
   of the startup bench 10 % away from the operating point. The startup bench
   runs with ``method=gear``.

Output copies followed VDDA
   The first cascode bias was referenced to VSS, so the cascodes' gates stayed
   put while VDDA moved and the copies' VSD tracked the supply. The bias is now
   taken one weak-diode VSG below VDDA.

Start-up injector never turned on
   The VDDA edge coupled the start-up node up to 0.7 V through the injector's
   gate capacitance, and a standard-threshold injector (|Vth| near 1 V) then
   stayed off. The injector is an lvt device and the node carries a MOS
   capacitor to VSS.

Slow tail at ss, -40 C
   Large cascode gates on a 0.15 uA bias gave a settling tail of 2 to 3 us.
   The cascodes were made smaller and their bias raised to about 0.5 uA.

Larger composites broke start-up
   The injector stops after the pull-up has delivered a fixed charge, so a
   core with more gate capacitance stops short of its operating point. Every
   upsizing of the composites was checked again at ss, -40 C.

Plain starved ring was far from linear
   In a ring of plain starved inverters each stage's switching threshold moves
   with ln(I), so f(1 uA)/f(2 uA) missed 0.5 by -1.8 % to +18 % depending on
   the switch sizes. Every starved stage now drives a fast restoring gate, so
   the starved switches always see sharp edges.

Starving mirror gain fell with current
   The starving devices sit near 0.93 V drain to source while the bias diode
   sits near 0.49 V, so the mirror gain fell with current and gave +5.8 % of
   ratio error at L = 2. Longer devices reverse the sign, because the channel
   charge dumped at switch-on acts as a fixed time (-7 % at L = 8). L = 5
   balances the two at the typical corner only. Self-cascoded starving devices
   (-16.7 %) and standard-threshold ones (+3.3 to +4.3 %) were worse.

False bias-ready at wake
   The core's output copies spike for a few nanoseconds when the header turns
   on, before the mirror gate follows VDDA, and the spike charged the
   comparator node past the Schmitt trigger's threshold. The Schmitt output
   node also started low, so ready rose with VDDA. bias_ready came 0.27 us
   after en, before the core had started. The comparator node now carries a
   200 fF MIM capacitor, and a 32 fF MIM capacitor lifts the Schmitt output
   with VDDA.

Ring periods depended on the tolerance
   At reltol = 1e-3 the trim bench's code at 27 C came out 1763 against 1784
   at 1e-4 and 1789 at 1e-5, and it moved with the time step. The trim and
   supply benches run at reltol = 1e-4, and they start from the operating
   point with the rings stopped, which cuts their run time by three.

Trim run too short at the slow corner
   The trim bench first sized each run from the typical PTAT period, and at
   ss_cold (and in one mismatch sample) the PTAT ring gave fewer than three
   edges by the end of the run at 25 C, so the whole run was void. A run that
   gives too few edges is now repeated twice as long, at most three times.

Comparisons in ngspice's control language
   A ``>`` inside ``let`` is taken as output redirection, which silently wrote
   a file and gave a code of 0. The benches use ``gt``, ``lt`` and ``le``.

Unknown flops at time zero in Icarus
   Flops reset through a net that is low from time zero see no negative edge,
   so they stay unknown until the first clock. The reset test must drive
   rst_n from high to low, or check after a clock edge.

Core I_P moves 2 % over the supply range
   The core (composite NMOS pair 1:1, R2/R1 = 9.25) holds I_P only to 2.05 %
   at ip_ring over 1.62 to 1.98 V at 27 C, against the 0.3 % budget. Pinning
   drains in scratch split the shift into the PMOS mirror output (1.0 %),
   the NMOS non-diode device (0.7 %) and the copies (0.35 %). The composites
   help far less than the hand estimate, because the upper device's own DIBL
   dominates. Attempts on a copy of the core, schematic at tt:

   ========================================  ==========  ==========================
   Change                                    I_P shift   Result
   ========================================  ==========  ==========================
   core as built                             2.05 %      reference
   MN2 as eight MN1 units, R1 9 units        1.06 %      start-up fixed later
   PMOS upper 512/1                          0.52 %      start-up 3.5 us at ss -40 C
   NMOS upper 128/1 per unit                 0.51 %      start-up 5.3 us at ss -40 C
   4:1 NMOS pair                             0.74 %      8:1 is better
   injector release from pv                  1.06 %      start-up 7.3 us at ss -40 C
   8:1 pair, composite cascode bias,         0.55 %      best, R2/R1 = 6.0
   stacked injector, NMOS unit 6/1 + 96/0.35
   ========================================  ==========  ==========================

   The best attempt cut the ratio I_P/(I_P+I_V) shift from 0.79 % to 0.16 %
   (about 0.6 C), but with the present rings the trim bench gave a residual
   of 2.70 C at tt and 5.84 C at ss_cold against 1.50 C at tt with the core
   as built, so it was not taken. It needs rings whose ratio error does not
   move with temperature (next entry). The 8:1 pair would also put R2/R1 at
   6.0, outside the plan's 9 to 12, which needs a review of its own.

Ring ratio moves with supply and temperature
   The supply bench at tt gives a code shift of 7.3 C. Of the 2.2 % that the
   ratio f_P/f_S moves over the supply range, 3.3 % comes from the rings and
   about 1 % the other way from the core. With ideal bias currents the ring
   ratio error f(1 uA)/f(2 uA)/0.5 - 1 runs from +2.37 % at 1.62 V to -0.19 %
   at 1.98 V at tt, 27 C. A three-stage ramp ring was tried on a copy: every
   starving sink is a unit device equal to the bias diodes, a replica
   cascode holds each sink's drain at the diode voltage, and each capacitor
   is reset only after the next stage has fired. Its ratio error moved only
   0.06 % over the supply range at tt and 0.05 % at ff, but 0.35 % at ss,
   +1.56 % at ss, 1.62 V, -40 C and 0.40 % over temperature at tt. It was
   not taken, because the specification asks for five-stage rings and the
   ramp ring's start-up was not worked out for five stages.

8:1 core would not start
   In the 8:1 attempt pg lagged VDDA at the header edge, so MS1 raised kick
   before MS2 had charged ng. A larger kick capacitor, MS1 back on pg with a
   weaker timer and MS7 pulling vc down while kick is low fixed it. A
   floating upper nwell in MB2 also held vc up for 0.5 us until its bulk was
   tied to VDDA.

Start-up injector leaks about 1 % of I_P when hot
   The single injector MS2 leaks 18 nA at ff, 1.98 V, 125 C, 1.1 % of I_P,
   just over the 1 % the plan allows. Stacking it with a second device cut
   the leak to 7.8 nA in the 8:1 attempt. The core as built keeps the single
   injector.

Wake bench started from an awake operating point
   The sequencer's outputs are unknown at the operating point, which then had
   the header on. When sleep rose a few nanoseconds later, the collapsing VDDA
   pushed core nodes below ground, and the next wake started from that state.
   At ss, -40 C bias-ready then took 6.0 us. The wake and macro benches now
   ramp the supply from zero, so the sequencer holds the macro asleep from
   the start (1.9 us at ss, -40 C).

Ring output toggles before its enable
   While the bias comes up, a stopped ring's output can toggle once or twice.
   The macro bench first counted those edges into its ring periods, and its
   ratio came out 0.58 at ss, -40 C against a true 0.35. It now measures from
   0.5 us after tring_en rises. The sequencer holds its ring counters cleared
   until then, so the codes never saw these edges.

Sleep clamps alone did not fix the core's supply shift
   The first-cut core with a sleep port, clamps on kick, ng, pg, pv, vc and
   nb, and a stacked injector wakes inside a burst like the first wake
   (2.93, 2.08 and 2.31 us to bias-ready at ss_cold, -40 C for the first
   wake and after 1 and 100 us of sleep, wake bench). The stacked injector
   leaks 0.46 % of I_P at ff_hot. Its DC figures are those of the first cut:
   I_P/(I_P + I_V) moves 0.79 %, 0.82 % and 0.78 % over the supply at tt,
   ss_cold and ff_hot, the pair offset spans -1.2 to +2.7 mV over
   temperature, and the curvature left with ideal rings is 1.52 C at
   ss_cold (core diagnostic).

Equal-drain core oscillated
   We moved the non-diode drain of the nfet pair off the pfet diode. MN1's
   drain d1 drives a small nfet that sinks the mirror diode's current, so
   both pair devices and both mirror devices sit at equal drain voltages. At
   DC this held I_P within 0.12 % and the ratio within 0.08 % over 1.62 to
   1.98 V at tt (0.19 % at ss_cold), with the pair offset inside 0.17 mV at
   every corner. But d1 is a high-impedance node inside the self-biased
   loop, so the loop gain rose to 38 dB, and three poles fell between
   75 kHz and 1 MHz (d1, the mirror gate pg with about 10 pF of gate area,
   and ng). A 20 nA step at d1 grew into a relaxation oscillation between
   0.3 and 36 uA. A 9.8 pF capacitor from d1 to VDDA gave 55 degrees of
   margin.

Compensated equal-drain core started too slowly
   Any overshoot of I_P lifts ng by I_P R1. MN1, whose source has no
   resistor, then empties d1 within 0.1 us to far below its operating
   point, and the core climbs back at about I_P over the 10 pF. An injector
   on pg, pass switches from d1 to ng or to pg, and a kick released by an
   I_P copy or by d1 all settled in 8 to 12 us at tt, against 4 us.

Equal-drain core tamed by moving MNA onto s2
   With MNA's source on e1 the loop had 38 dB of gain, and after the first
   current spike the core could latch, because with MNA off Q1 carries less
   current, e1 falls and MN1 holds d1 low. With MNA's source on s2, R1
   degenerates it, the loop gain falls to 23 to 29 dB with 73 to 79 degrees
   of phase margin at 1.2 to 2.4 MHz (loop broken at MNA's gate, tt, ss and
   ff at -40 and 125 C), and 0.2 pF from d1 to each rail is enough. Q2 then
   carries MN2 and MNA, so I_P = VT ln(4)/(2 R1). A resistor from d1 to ng
   moved I_P by 20 % over the supply, a capacitor from d1 to ng or e1 was
   unstable, and holding d1 to ng during start-up left the core at zero or
   at 13 uA, so none of them was kept.

Start-up of the equal-drain core
   A weak kick release (MS2 W = 1.5) left kick half on, which gave a false
   operating point at 0.3 uA at ss, -40 C and a 6 % injector leak at ff,
   -40 C; W = 6 fixed it. Kick hysteresis latched kick low with the core at
   zero at ff, hot, and was dropped. A 2.67 us recovery at ff, -40 C was
   cut by stronger d1-ng clamps and a 0.42/6 injector. A version with every
   device 4 VT above saturation at ss, 1.62 V, -40 C (pair 160/1, mirror
   40/4 under 160/0.5) held the ratio within 0.1 % over the supply but
   started in 3.9 us at tt and 5.7 us at tt, -40 C, so the faster core with
   four devices short of that margin was kept.

Temperature lost after a reset in bench scratch decks
   ngspice's reset drops a temperature set with ``set temp``, so early
   start-up checks at ss and ff ran at 27 C. The benches set the temperature
   with ``option temp`` after every reset.

Self-cascoded mirror diode at ff, 125 C
   At ff, 125 C the I_V diode takes only 0.19 V of VSG, and its upper
   device runs at 50 mV of VDS in its linear region while the copies' upper
   devices are saturated. The copies ran 2 to 3 % above the diode at 125 C,
   which left -2.2 C of residual after the 25/105 C trim. A lower device of
   L = 4 cut this to -0.86 C, at the cost of 0.73 V of VSG at ss, -40 C.

Replica loop with a gain stage latched
   The same gain-node arrangement on the VBE replica has no second feedback
   path, so the loop around its drain node is positive and latched at
   I_V = 0. A composite follower whose drain sits on the I_V diode is used
   instead.

Cascode gates on an emitter starved the copies hot
   Cascode gates taken from Q2's emitter make the copies track the core
   rather than VDDA, but at ff, 125 C the emitter sits at 0.42 V, which
   turns the cascode off for any output above about 0.6 V. A follower from
   ng works at ss, -40 C but still leaves only 0.7 to 0.8 V of output range
   at ff, 125 C.

Long narrow pfet stopped the simulator at ss
   A pfet_01v8 or pfet_01v8_hvt of W = 0.42, L = 20 stops ngspice at ss with
   "Pclm is not positive", and the operating point is lost with no figure
   printed. Four devices of L = 8 in series avoid that model bin.

Comparator ring: linear, but four times as costly to simulate
   The second ring attempt (the commit before the first-cut ring was put back)
   has five stages, each a 7x7 um MIM capacitor, and one nfet_01v8_lvt sink
   (W=8 L=8) behind a replica-biased cascode that never stops. The sink is
   steered through two series switches to whichever capacitor is ramping, or
   into VDDA while en is low. Each stage has an nfet differential comparator
   against a shared threshold, with a tail of half the ring current so that
   its delay scales as 1/I. A fired capacitor is pulled low and is reset to
   VDDA once the next stage fires, and with en low stage 5 is held low and
   the others high, so the first ramp is always stage 1. The ring ratio
   error e = f(1 uA)/f(2 uA)/0.5 - 1 with ideal currents (ring diagnostic,
   reltol 5e-5, 8 periods) against the first-cut ring:

   ========  ==========================  ==========================
   Corner    e over 1.62 to 1.98 V       bend of e over -40 to 125 C
   ========  ==========================  ==========================
   tt        2.54 % before, 0.19 % now   0.42 % before, 0.03 % now
   ss_cold   2.41 % before, 0.21 % now   1.20 % before, 0.06 % now
   ff_hot    2.17 % before, 0.33 % now   0.33 % before, 0.08 % now
   ========  ==========================  ==========================

   The spread over the supply still misses the 0.15 % budget, because about
   1 ns a stage (comparator 0.41 ns, inverters 0.33 ns, switch 0.19 ns, ramp
   0.17 ns at tt) does not scale with 1/I, and the ramp swing follows VDDA.
   The ring has 104 transistors against 41, and two of them running in the
   macro take about four times the simulation time of the first cut (68 s
   against 17 s a microsecond at tt). With the trim bench at 2 PTAT-ring
   periods a temperature, one trim run took about 13 minutes, so the 30
   mismatch runs alone would take CI past an hour. The comparator ring is
   therefore not in the product yet. It needs a trim bench that costs less
   per sample, or a ring with fewer fast nodes.

Short reset pfets leaked into the timing capacitors hot
   At ff, 125 C each reset pfet of L = 0.15 leaked about 20 nA into its
   ramping capacitor, which bent e from +0.43 % at 25 C to -2.48 % at
   125 C. At L = 0.5 the leak is 0.3 pA. The rest of the bend came from the
   comparator's lvt load of L = 0.5, which leaked hot and made the
   comparator slower than 1/I at 1 uA. At L = 1 the bend is 0.08 %.

Sink in triode behind its replica cascode
   With a W=4 L=16 sink at 2 uA the replica cascode held the sink drain near
   0.16 V, below its saturation voltage, and the drain rippled by 30 mV with
   each ramp, so e moved by about 1.3 % over the supply. The sink and its
   diode now run at W/L = 1 with L = 2 cascodes biased from a regular-Vt
   diode, which leaves at least 50 mV of saturation margin everywhere.

Inverter detector on a slow ramp
   A minimum inverter watching a 9 mV/ns ramp lagged it by a fixed time set
   by its own current at the trip point, 1.0 ns at 1.62 V against 0.5 ns at
   1.98 V (tt) and 3.6 ns at ss, -40 C, so e followed the supply. Larger or
   lvt inverters drew 1 to 4 pC of crowbar charge per crossing. The
   differential comparator replaced it.

Trim bench not yet within its 0.05 % simulation error
   The convergence run (``make convergence``, first-cut ring and drawn core)
   compares the trim bench at its normal settings (reltol 1e-4, step 2 ns,
   0.5 us of settling, 4 sum-ring and 2 PTAT-ring periods) with tolerance
   and step halved and settling and period counts doubled. The codes moved
   by +0.08 to +0.24 % at ss_cold and +0.01 to +0.25 % at tt (the refined
   tt run stopped after eight of nine temperatures at its 20-minute limit),
   and the residual at ss_cold went from 6.01 to 5.75 C. The two halves of
   each ring's record differ by up to 0.16 % at the normal settings and by
   at most 0.026 % at the refined ones. The refined settings cost about four
   times as much, which the 30 mismatch runs can't afford in CI, so the
   normal settings stay, their drift is a goal of the sign-off
   configuration, and it stands in the pending list. With the comparator
   ring the same comparison moved the code by up to 0.13 % and its halves
   differed by up to 0.34 %.

Truncation error of the trim bench
   Most of the error above was the integrator's truncation error, not the
   tolerance or the settling. In a scratch run of the trim bench at 27 and
   28 C (tt, drawn core extracted) the codes at reltol 1e-4 and the default
   trtol of 7 sat 0.23 % below a run at reltol 1e-5 with a 0.5 ns step.
   trtol 1 brought them within 0.015 % of it for 1.7 times the Newton
   iterations, trtol 2 within 0.08 %, a looser reltol with a tighter trtol
   gave nothing back, and a maximum step of 10 ns changed nothing. The trim
   and supply benches now run at trtol 1. The convergence run with these
   settings (``make convergence``) moved the codes by at most 0.040 % at tt
   and 0.088 % at ss_cold (at -40 C, 0.02 to 0.06 % elsewhere), and the
   halves of each record differ by up to 0.076 % at tt and 0.090 % at
   ss_cold, both at 125 C, against 0.019 % and 0.016 % at refine 2. So the
   benches are within their 0.05 % bound at tt from 0 to 105 C and not at
   the ends of the range, and the drift goals stay pending.

Supply points ran at the netlist's tolerance
   ngspice's reset restores the options of the netlist, so every supply
   point of the supply bench, which changes the supply with alterparam and
   reset, ran at the sign-off configuration's reltol of 1e-3 and the default
   trtol instead of the bench's own settings. Its halves differed by 0.4 to
   1.1 % and the code shift at tt read 12.0 C. The benches now set the
   tolerance again after every reset. With that the supply bench gave
   8.8 C at tt, 8.1 C at ss_cold and 9.0 C at ff_hot with R2 = 30 units
   (signoff sim of the supply bench at the three corners, drawn core
   extracted), with at most 0.098 % between the halves.

Ring diagnostics at the default trtol
   The ring diagnostics (``ring_ratio`` and ``ring_point``) ran at reltol
   5e-5 but at ngspice's default trtol of 7, so they carried the same
   truncation error as the trim bench. At tt with the first-cut ring, e at
   1 and 2 uA read 0.57 % that way and 0.75 % at trtol 1 (``ring_point``;
   at reltol 1e-3 it read -0.94 %). The e figures of the ring entries
   above, for the first-cut ring and both comparator rings, come from the
   old decks and carry errors of that size. The decks now run at trtol 1.
   The first-cut ring's diagnostic at tt with them (``signoff sim`` of
   ``ring_ratio`` at tt) gives an e that moves by 2.66 % over the supply and
   bends by 0.10 % over temperature, against 2.54 % and 0.42 % from the old
   deck. The comparator ring of the history, netlisted in a scratch copy
   and run the same way, gives 0.22 % over the supply and 0.014 % of bend
   at tt, against 0.19 % and 0.03 %. The other corners were not rerun.

Ring bias settles in three periods when hot
   At tt, 125 C the PTAT ring's periods after the start were 291.2, 292.3,
   292.5 and then 292.54 to 292.60 ns (scratch run of the trim bench's
   circuit, trtol 1), against one period at 27 C and at -40 C. The trim
   bench's 0.5 us of settling lets it time the second and third periods
   there, which is the 0.076 % drift at 125 C in the convergence run. With
   0.9 us of settling the worst drift fell to 0.035 % at tt but stayed at
   0.066 % at ff_hot, 105 C (signoff sim of the trim bench at tt and
   ff_hot), for about a fifth more run time, so the settling stayed at
   0.5 us and the drift goals stayed pending. With the 2:1 copy the first
   period after the start is short by 0.3 % at 25 C, 0.76 % at 105 C and
   0.9 % (PTAT ring) at 125 C, the second by 0.08 to 0.23 % and the third
   by up to 0.09 %, while at -40 C the first period is already within the
   scatter (tt). The trim and supply benches now start timing 0.45 us into
   each run below 0 C and 0.45 us times (1 + T/125 C) above, so 0.9 us at
   125 C (the rings start at 50 ns).

Untrimmed spread set by the core's pair offset
   Over the trim bench's 30 samples the codes at 25 C spread by 49 C peak
   to peak, and the untrimmed error against the typical line reaches
   28.5 C (clean-clone run of 9b21e10), against the 10 C peak to peak that
   the plan aims at. Mismatch runs
   of the diagnostics at tt (8 samples, seed 1, schematics) split it. With
   ideal rings the core alone (``core_ratio``, run with ``--schematic``
   because it reads a device by name) spreads I_P/(I_P + I_V) by 2.9 %
   (one sigma), which is 61 codes or about 10 C at 25 C. I_P spreads by
   4.1 % and I_V by 3.3 %. One ring with an ideal 1 uA (``ring_point``)
   spreads its frequency by 1.5 %, so the two rings give about 2.1 %. The
   largest contributor is therefore the core's I_P. By the kit's mismatch
   coefficients its input-referred pair offset comes mostly from the
   self-cascoded pfet_01v8_lvt mirror (10/4 lower devices in weak
   inversion, an estimated 1.7 mV of threshold spread each, against about
   0.7 mV for a pair unit). Four times the mirror's area would halve the
   mirror's part, but the mirror loads pg, which sets the core's start-up
   time and loop stability, so it is left for the next pass on the core.
   Swapping the rings' currents at half window cancels only the ring part,
   and doubles the trim bench's cost.

Drift of the first-cut core
   With the first-cut core and ring the halves of each ring's record
   differed by 0.4 to 5 % at tt (8 sum-ring and 4 PTAT-ring periods from
   0.6 us after the rings start), and with the equal-drain core by 0.02 to
   0.16 %, so most of the old drift was the core still settling.

Drawn core starts slower than its schematic
   The extracted core carries 1.64 pF of wiring capacitance, and several
   small nets came out well above the schematic's estimates (d1 132 fF
   against 20 fF, kick 89 fF against 5 fF, vc 75 fF against 10 fF). The
   core alone (core bench) settles in 3.71 us at ss_cold, 125 C on the
   extracted layout against 2.97 us on the schematic, which is within the
   4 us limit but leaves little margin.

R2/R1 set on the typical die left one mismatch sample over the limit
   R2/R1 was first set to 27 with ideal rings, which left 1.89 C at tt with
   the first-cut ring, and then to 29 to null the curvature of the typical
   die with that ring (1.01 C at tt). Over the 30 mismatch samples of the
   trim bench the curvature at -40 C then spread from -1.2 to +2.2 C about
   a mean of +0.4 C, because a mismatch of the copies moves the effective
   I_V/I_P, and sample 16 reached 2.83 C against 2.5 C (clean-clone run).
   One more unit of R2 moves the code by about -0.56 C at -40 C and -0.12 C
   at 125 C (core diagnostic), so R2 = 30 units centres the samples.

R2 = 30 units no longer centred the samples on the finer bench
   With the trim bench at trtol 1 (clean-clone CI run of the commit that
   introduced it, R2 = 30) the typical die read -0.51 C at -40 C and the 30
   samples -1.93 to +0.25 C there, about a mean of -0.57 C, and sample 15
   missed residual_mismatch at 2.51 C with the 3.6 counts of counting
   error. The old bench's truncation error had bent the curve the other
   way. R2 is back at 29 units, which moves the code by about +0.56 C at
   -40 C and +0.12 C at 125 C and centres the samples again. As before,
   the change of unit count also changes the mismatch draws of the
   instances after R2, so the new samples are other dies.

Shared measurement script broke ngspice's parser
   The trim and supply benches first sourced one ngspice script holding the
   measurement loop. Inside a loop of the calling deck that script's own
   loops gave "doblock: Internal Error: bad block type" and a double free.
   Each deck now carries the loop itself.

Negative temperatures read as one expression
   ``compose point_temps values -40 -20 0`` gave -60 as its first value,
   because ngspice took "-40 -20" as a subtraction. The values are written in
   parentheses.

Wake bench ran past its time limit hot
   The three-wake bench took over ten minutes at 125 C, because the rings
   ran for several microseconds after each bias-ready and the 8 MHz clock
   kept the 100 us sleep busy. en now falls 4.5 us after each rise, the
   clock is gated during the long sleep, and the step is capped at 20 ns.

CI over its 30-minute aim
   A clean-clone CI run takes 43 minutes on 8 cores (commit 9b21e10,
   2605 s), against the 30 minutes that the specification aims at, and an
   earlier run of the previous commits took 63 minutes. By the start and end
   times of each run folder, the 33 trim runs take 206 of about 280
   run-minutes, the three macro runs and the three supply runs 25 each and
   the six wake runs 20. On this machine eight runs at once each take about
   2.2 times as long as one alone (the process ring bench, 22 s alone and
   48 s with eight), so the 8 cores give the throughput of about 3.7.
   Since the 63-minute run, trtol 1 has added about 1.7 times the Newton
   iterations to each trim and supply point, while two changes cut time:
   the drawn core's cascodes are drawn as two fingers each, which takes 44
   devices out of the extracted netlist (16 % off a trim run), and the two
   sign-off configurations run side by side. Runs start in the order of the
   locked rows, so the macro runs come last and the last of them runs alone
   for about five minutes.

Logic bench judged the previous conversion
   The first version of the sequencer's bench waited for ``ready`` to be
   high after raising ``en``. ready stays high from the previous conversion
   until the synchronised edge clears it, so the bench judged a conversion
   that had not started and saw no ring edges. The bench now waits for a new
   rising edge of ready or error after each en edge. A bench that checked
   only the total conversion time also missed a settle counter one period
   short on a hand-edited copy of the sequencer, so each phase (en to sleep
   falling, bias-ready to tring_en) is now timed on its own.

Model bench ring runs repeated at double length
   The first ring runs of the model bench guessed too few periods and every
   one ran again at twice the length, 3.5 minutes in all at tt. The run
   length now starts from 700 ns a period at 1 uA and scales from the
   previous point with 15 % to spare. The process ring ran at a 50 ps step
   (53 s for five points) and now runs at 100 ps over eight periods, about
   20 s.

Model ring law proportional to current
   A ring law f = k I would leave the model's code off by the ring's ratio
   error, a few tenths of a percent or about 1 C, against the 1 C that
   model_agreement allows. The ring law is a power of the current with its
   exponent and factor fitted where the rings run at each corner (the
   core's own currents at -40, 25, 27, 105 and 125 C and at three supplies), and the
   model then agrees within 0.04 / 0.02 / 0.20 C at tt / ss_cold / ff_hot
   (model bench, schematic with the extracted core).

Flow test inputs left out of the repository
   The first clean-clone run of the new benches stopped at the unit tests,
   because the flow's test inputs end in .log and the repository ignored
   every .log file. tests/cases is now excepted from that pattern.

Noise deck lost its values between analyses
   In the code noise deck, values assigned to the const plot with
   ``let const.name`` from another plot were refused ("vector is not
   available") unless the vector already existed there. Each value is now
   made in the const plot before the first analysis, as the trim bench does.

Drift goals never measured
   The two [[goal]] entries bound trim.worst_drift_pct and
   supply.worst_drift_pct, figures that the benches print but that are no
   row's figure. In a configuration of kind models signoff's goals see only
   the rows' figures, so each goal ended as an error ("this run measured no
   figure") in every run since they were added, and the drift figures given
   for them came from the runs' logs. The goals stay, in the pending list
   with a reason that says so, and benches/drift.tcl, run by make test after
   signoff, reads the worst drift of every trim and supply run from its log
   and prints it against the bound (clean-clone run of 36626a3: 0.137 % on
   the trim bench and 0.092 % on the supply bench, both at ff_hot). Since
   then the goals, their pending row and benches/drift.tcl have gone. The
   trim and supply benches stop with an Error line and a non-zero exit on a
   record whose halves differ by more than 0.05 %, so the rows that they
   feed fail with them (see the next entries).

Rings at one current left the corners' curvature apart
   With the PTAT ring on two units of the core's I_P copy, both rings run at
   the same current near 20 C and f_P/f_S spans 0.81 to 1.35 over -40 to
   125 C. The supply shift fell from 8 to 9 C to about 0.65 C at every
   corner, but the curvature left after the trim at 25 and 105 C did not
   close. At R2 of 29 units the -40 C code lay -1.16 / +2.23 / +3.67 C off
   the trim line at ss_cold / tt / ff_hot (trim bench at nine points, drawn
   core extracted, commit 4d181b3). The core alone with the rings' input
   diodes as loads bends the code by -1.44 / -1.02 / -1.08 C there
   (``core_ratio``, schematic), so the rings add +0.3 / +3.3 / +4.8 C. At
   -40 C the two ring currents part by about 19 %, and the part of a stage's
   delay that does not scale with 1/I moves with process, supply and
   temperature, so it does not cancel there. R2 moves every corner by about
   the same amount, so no R2 brings all three within 2.5 C with the counting
   error (about 2.6 C at best, near 32.5 units). The comparator ring of the
   earlier entry would hold this, but it costs four times the simulation
   time, and the trim bench cannot afford it (see the CI entry below).

R2/R1 set again for the 2:1 copy
   R2 of 29 units centred the mismatch samples with the 1:1 copy. With the
   2:1 copy the typical die read +2.23 C at -40 C, and 33 units brought it
   to +0.47 C (-2.49 C at ss_cold and +1.96 C at ff_hot, five-point trim
   runs on 2026-12-20). One unit moves the -40 C code by about -0.33 to
   -0.44 C, less than the -0.56 C of the 1:1 copy. R2 is now 34 units,
   which puts the typical die at +0.14 C at -40 C and its residual at
   0.42 C with counting (signoff sim of the trim bench at tt, commit
   77d96e4), because the 30 mismatch samples of residual_mismatch run at
   tt and scatter about the typical die. The residual row then stays
   missed at ss_cold.

Model bench read the PTAT ring's copy as I_P
   The model bench's core run prints the current into each ring, and with
   the 2:1 copy the PTAT ring's current is 2 I_P. The fit took it for I_P,
   which would have halved R1 and taken I_P from I_V. The core records now
   carry ip_ring and is_ring, the fit divides ip_ring by the copy ratio
   (PTAT_COPY), and the model runs the PTAT ring from PTAT_COPY I_P. This
   was found by reading the fit before its first run.

Macro bench band for the 1:1 copy
   The macro bench still asked for f_P/f_S within 0.3 to 0.7, which the 2:1
   copy puts out of reach (0.80 at ss_cold and 1.38 at ff_hot). The band is
   now 0.6 to 1.4, and the bench also times both rings over each half of its
   window, whose ratios must agree within 0.2 % so that a ring started on an
   unsettled bias fails it.

Half-records of four periods differ by the rings' pull
   With both rings near one frequency each ring's period is modulated at
   the beat of the two rings by up to 0.04 % (scratch run of the trim
   circuit, 20 to 30 periods of each ring, reltol 1e-4 and trtol 1). At
   ss_cold, -40 C the sum ring's periods scatter by 385 ppm (one sigma)
   against 240 ppm at tt, and reltol 1e-5 leaves 364 ppm, so the scatter is
   the circuit's and not the integrator's. Halves of two periods differed
   by up to 0.088 %, of three by 0.063 % and of four by 0.033 %, so the
   trim and supply benches time eight periods of each ring a point. The
   maximum step does not set the run time (2, 5 and 10 ns gave 161 to 163 s
   for the same 3 us at tt, with ratios within 0.005 %).

A decoupling capacitor on VDDA did not quiet the rings
   A 10 pF MIM capacitor from VDDA to VSS in a scratch copy of ducat_analog
   left the sum ring's period scatter at ss_cold, -40 C at 391 ppm against
   385 ppm without it (15 periods, R2 of 34 units against 29), so the rings
   do not pull each other through the header's output. The capacitor was
   not kept.

Benches ran past their time limits on a loaded machine
   With ten to twelve simulations on the eight cores the supply bench took
   22 to 29 minutes a run and stopped once at its 30-minute limit, and the
   macro bench took up to 28 minutes against 40. The trim bench now allows
   90 minutes, the supply bench 120, the macro bench 60 and the wake bench
   30, because a record can also be taken twice. Their figures do not
   depend on the limit.

Eight periods were short where the beat is slow
   With R2 of 34 units the rings' ratio at ss_cold, -40 C is about 0.87,
   their beat takes about eight sum-ring periods, and the halves of an
   eight-period record there differed by 0.063 % (sum ring), so the ss_cold
   run of the five-point bench ended with an error at that point in the
   first clean-clone run of commit 1617302, which was then stopped. A
   mismatch sample at tt reached 0.043 % in the same run. Taking such a
   record once more over sixteen periods brought it to 0.0023 % (signoff
   sim of the trim bench at ss_cold, commit 9b4313a).

Drift bound held only at a cost that CI can't carry
   With eight periods of each ring a point, sixteen where the halves
   differed, and reltol 1e-4, a trim run took about 22 minutes of processor
   time with eight runs at once, so the 33 trim runs alone would have kept
   the eight cores busy for about 90 minutes (clean-clone run of 9b4313a,
   stopped after 28 minutes with the first eight trim runs at their fourth
   point). reltol 3e-4 moved the typical die's -40 C ratio by only
   -0.003 % against 1e-4 but saved only about a fifth of the time
   (clean-clone run of 3e927b2, stopped after 13 minutes). A whole run would
   still have passed the 120 minutes that CI allows. The benches now time
   four periods of each ring, print the drift of the halves, and do not
   stop on it. The rings' beat alone moves halves of two periods by up to
   0.088 %, while it moves a single period by at most about 0.04 %, so the
   code of a four-period record should stay near the 0.05 % budget. In the
   whole run of facfc2a the four-period codes of the typical die differ
   from the eight-period ones of 77d96e4 (reltol 1e-4) by +0.017 % at
   -40 C, -0.044 % at 25 C and +0.047 % at 105 C, which moves its residual
   from 0.42 to 0.89 C, because the trim points carry the error to the
   ends. The 0.05 % bound on the halves stands in the pending list.

Step placement, not the rings' pull, set most of the half-record drift
   Timing 13 periods of the sum ring and 19 of the PTAT ring at tt, 125 C
   (scratch runs of the trim circuit on 2026-12-21) against a reference at
   reltol 2e-5 and a 0.5 ns step, single periods scattered by up to 0.07 %
   at reltol 3e-4 and trtol 1 and the four-period ratio read 0.04 to 0.06 %
   low, while at reltol 1e-4 the ratio read 0.01 % low and the halves of four
   periods agreed within 0.02 %. Each ring alone at reltol 2e-5 repeats its
   period within 5 ppm once settled. Gear integration, bypass, a looser
   abstol or chgtol, and the default trtol with a tighter reltol all gave
   the same or larger errors for the same or more time. The trim and supply
   benches now run at reltol 1e-4 and trtol 1, about 1.35 times the
   iterations of 3e-4.

The rings pull each other through VDDA at their beat
   With both rings running, their periods move together at the beat of the
   two rings, by up to about 0.045 % at ss_cold, -40 C, where the beat takes
   eight sum-ring periods (scratch runs at reltol 1e-4 and 2e-5 agree). The
   fault was located with test circuits at that point: 5 pF on the core's
   cascode or mirror gates (vf, vc, pg), a separate enable buffer for each
   ring, a second core feeding the sum ring and a 10 pF capacitor on VDDA all
   left it in place. A header of its own for each ring cut it to about
   0.02 %, and 5 pF on each ring's bias input to 0.03 %. The rings draw a
   mean current from VDDA that depends on their relative phase, so VDDA
   moves at the beat frequency, a few hundred kHz, which a capacitor of that
   size does not filter. This replaces the conclusion of the capacitor entry
   above. The benches extend a record where the pull shows, as the next
   entry says, and each temperature ring now has a header of its own
   (entry below).

Records that grow where the beat shows
   The trim and supply benches stop the transient once four periods of each
   ring have been timed after settling, compare the halves of each ring's
   record and resume the same run for eight, then sixteen periods while the
   halves differ by more than 0.05 %, and end with an error past that. In
   the first runs only the slow beats needed more (ss_cold at -40 C and ff_hot
   at 65 C took eight periods). Settling is 0.3 us below 0 C and rises to
   0.7 us at 125 C, because the ring bias settles within a period when cold
   and with a time constant of about 130 ns at 125 C.

Convergence of the five-point bench
   The convergence run of the five-point bench (eight periods of each ring,
   normal settings against tolerance and step halved and settling and
   period counts doubled, R2 of 29 units, commit a5c9eb4, on 2026-12-21)
   moves the codes by at most 0.015 % at tt and 0.017 % at ss_cold, inside
   the 0.05 % budget, and the residual by 0.04 C (tt) and 0.11 C
   (ss_cold). The refined runs' halves differ by at most 0.021 %. On the
   present bench and circuit (``make convergence`` on commit 8e0d6db, on
   2026-12-21: four to sixteen periods at reltol 1e-4 against eight to
   thirty-two at 5e-5, settling doubled, the 1.86-unit copy and a header
   for each ring) the codes move by at most 0.028 % at tt (-40 C) and
   0.029 % at ss_cold (-40 C), and the residual from 0.420 to 0.510 C at
   tt and from 3.402 to 3.375 C at ss_cold. The refined runs' halves
   differ by at most 0.009 %. With settling from 0.5 us and kit buffers as
   the rig's loads (``make convergence`` on commit 858b68d, on 2026-12-21)
   the codes move by at most 0.017 % at tt (65 C) and at ss_cold (-40 C),
   the residual from 0.519 to 0.488 C at tt and from 3.404 to 3.385 C at
   ss_cold, and the refined runs' halves differ by at most 0.008 %.

Five temperature points against nine
   The trim bench at nine temperatures (``make trim-nine``, R2 of 29 units,
   commit a5c9eb4, on 2026-12-21) gives the same worst residual as its own
   five points, 2.522 C at tt and 1.208 C at ss_cold, because the worst
   point is -40 C at both. The interior points stayed within 0.41 C of the
   trim line there. At R2 of 34 units and on the 1.86-unit copy
   (``make trim-nine`` on commit 7184240, on 2026-12-21, with the present
   bench) the nine points again give the worst residual of their own five,
   0.531 C at tt (set at 125 C) and 3.472 C at ss_cold (set at -40 C). With
   a header for each ring (``make trim-nine`` on commit 8e0d6db, on
   2026-12-21) they do so once more, 0.421 C at tt and 3.414 C at
   ss_cold, and with settling from 0.5 us (``make trim-nine`` on commit
   858b68d, every record at four periods) again, 0.500 C at tt and
   3.407 C at ss_cold.


The pull toward lock at the crossing came from the simulator
   ``make lock`` on the 1.86-unit copy (commit 7184240, on 2026-12-21, 300
   sum-ring periods a step at reltol 3e-4, steps at 16, 17 and 18 C at tt
   and at 19, 20 and 21 C at ss_cold) put the middle step 0.079 % (tt) and
   0.046 % (ss_cold) under the line through its neighbours, against the
   plan's 0.03 %: at tt, 17 C the rings ran within 0.011 % of one
   frequency where the line says 0.09 %. With a header for each ring (next
   entry; commit c1cba60) the same run still read -0.089 % at tt and
   -0.029 % at ss_cold. Scratch runs of the tt, 17 C step (the run's own
   netlist, 300 sum periods, on 2026-12-21) found the cause: f_P/f_S read
   1.00011 with both rings in the circuit, 1.00011 with an ideal supply,
   1.00010 with each ring in its own copy of the whole macro inside one
   transient (no circuit path between them at all), and 1.00090 with each
   copy in a run of its own. At reltol 1e-4 with both rings in the circuit
   it read 1.00089. So at 3e-4 the two rings' shared time steps pulled them
   together, and the circuit does not. ``make lock`` now runs at reltol
   1e-4, the trim and supply benches' tolerance, and on commit 8ce37e5
   (on 2026-12-21) puts f_P = f_S at 16.69 C at tt and 19.42 C at ss_cold,
   with the middle step +0.0013 % (tt) and -0.0023 % (ss_cold) from the
   line through its neighbours, within the 0.03 % bound. Five steps a
   corner were planned; three a corner were run, to leave the machine to
   the whole run.

A header of its own for each temperature ring
   Each temperature ring now runs from a ducat_header of its own (VDDA_P
   and VDDA_S), and the core, the process ring and the comparator keep the
   first, so the rings meet only through the supply pin and the core's
   copies. The same cell is used three times; each ring draws a few uA
   through a header sized for 50 uA, and the two extra headers add a few nA
   of sleep leakage. In signoff sim runs of the trim bench (commit c1cba60,
   on 2026-12-21) every point at ss_cold and ff_hot kept its halves within
   0.04 % over four periods, where the shared header had needed eight at
   ss_cold, -40 C; at tt only the 25 C point, 8 C from the crossing, needed
   eight. The residual read 0.42 / 3.40 / 1.66 C at tt / ss_cold / ff_hot
   (0.52 / 3.48 / 1.73 C on the shared header) and the supply shift 0.86 C
   at tt (0.81 C). A trim run took 3.5 minutes at tt and 5.5 minutes at
   ss_cold with eight simulations on the eight cores.

CI budget still missed on the separate headers
   The clean-clone run of commit 6908f65 (on 2026-12-21, 8 cores) took 32
   minutes and 219.1 run-minutes, against 30 minutes and 140 run-minutes.
   With a header for each ring most records end at four periods (146 of
   186 records of the trim and supply runs; the rest at eight), and a trim
   run takes about 4.2 run-minutes, so the 33 trim runs took 137.6 and the
   30 mismatch samples alone about 125. The supply runs took 25.2, the
   macro runs 23.6 and the wake runs 10.4. The run of the next commit,
   bb1aac0, with the same figures for every row, took 34 minutes and 206.6
   run-minutes, 122.0 of them in the trim runs. A trim run cheaper by about
   half, or fewer simulated devices in the rigs, is what the budget still
   needs. The same run's planted fault on the sum ring's wiring did not
   apply, because its patch still named the shared header's netlist lines;
   the patch now names the new ones.

Supply shift read higher on the four-period bench
   The supply bench gave 0.65 / 0.66 / 0.67 C at tt / ss_cold / ff_hot with
   eight periods of each ring at reltol 1e-4 and R2 of 29 units (signoff
   sim runs of commit a5c9eb4), and 1.67 / 1.82 / 1.44 C with four periods at
   reltol 3e-4 and R2 of 34 units in the whole run of facfc2a, over the
   limit at tt and ss_cold, where the halves of its records differed by up to
   0.09 %. The row had left the pending list after the eight-period runs
   and is back in it. The runs of the next entries split the difference:
   the record and tolerance moved it little, and R2 of 34 units with the
   2:1 copy left the rings 9 % apart in current at 27 C.

Macro bench band and R2 of 34 units
   The macro bench needs f_P/f_S in 0.6 to 1.4, a band set for the plan's
   span of about 0.8 to 1.3. With R2 of 34 units the ratio at ff_hot,
   125 C is about 1.44 (trim bench of the whole run of facfc2a), against
   1.38 at 29 units, so the macro bench at ff_hot reads done = 0. The band
   is what catches a miswired ring, so it stays, R2 stays at 34 units for
   residual_mismatch, and the function row stood in the pending list until
   the copy moved to 1.86 units (next entry), which brings the ratio at
   ff_hot, 125 C to 1.35.

Supply shift of the 2:1 copy at R2 of 34 units
   On the reltol 1e-4 bench the supply shift still read 1.73 / 1.64 / 1.80 C
   at tt / ss_cold / ff_hot (signoff sim runs of commit e811b94), so the
   four-period records of the earlier whole run were not the main cause.
   With R2 of 34 units I_V is about 16 % below I_P at 27 C, so the PTAT ring
   on two units of I_P ran about 9 % above the sum ring's current there, and
   their fixed delays no longer cancelled. R2 sets the curvature and can't
   also set the crossing, so the copy was changed instead. The PTAT ring now
   runs from 1.86 units of the I_P copy (MOP1A and MOP1B at 0.93 of two
   units, drawn as four fingers of 4.65 and 37.2 um), which puts the
   crossing near 17 C at tt and 20 C at ss_cold. A mismatch of this ratio is
   a gain error, which the trim removes. The supply shift fell to
   0.81 / 0.90 / 0.91 C, f_P/f_S at ff_hot, 125 C fell from 1.444 to 1.350,
   inside the macro bench's band, and the residual moved little (0.52 /
   3.48 / 1.73 C against 0.47 / 3.27 / 1.81 C, signoff sim runs of commit
   4a1b794). The drawn core passed its own configuration again.

Residual at ss_cold on the 1.86-unit copy
   With the new copy the -40 C code lies 3.17 C under the trim line at
   ss_cold, 0.13 C over it at tt and 1.45 C over it at ff_hot (signoff sim
   runs of commit 4a1b794, before the 3.6-count counting error is added).
   The corners part by 4.6 C at -40 C, where the PTAT ring runs 18 % below
   the sum ring's current and the slow corner's fixed delays are the
   largest share of a period. R2 moves all three corners together, so the
   best it can do is about 2.3 C at both ends plus the counting error,
   over the 2.5 C limit. This is the fourth attempt on the rings at one
   current (R2 of 29, 33 and 34 units with two units of the copy, then
   1.86 units). A stage whose fixed delay is a smaller share of its period
   at ss, 1.62 V, -40 C is what is left to try.

Static loads and parked clock edges in the rigs
   The trim rig loaded each of the four outputs with a kit flip-flop, two
   of which never toggled in a trim run. Scratch runs of the tt trim deck at
   -40 and 125 C (2026-12-21, one thread each) took 61 s with them, 49 s
   without the two idle ones and 40 s with none, because every device is
   evaluated at every time step whether it moves or not. Kit buffers in
   their place, as in the macro netlist, took 41 s against 55 s and moved
   no ring period by more than 0.005 %, since the isolation cells sit
   outside the rings. The sleep and process-ring enables, which hold still
   in the trim, supply and model runs, now come through 1 kohm instead of
   kit buffers. The wake bench gated its 8 MHz clock during the 100 us
   sleep, but the pulse source still placed time steps at each of its
   edges: 22300 of the run's 32375 steps fell in that sleep, and a run took
   88 s at tt, -40 C. Two pulse trains in series, the first ending after a
   set count, brought a wake run at tt to 0.4 minutes, with the same wake
   times within 20 ns (the restarted clock has a new phase).

Records doubled after too short a settling
   A ring's first periods after a stopped start run short while its bias
   settles. In scratch runs at tt (2026-12-21) the second period after the
   start was 0.034 % short at -40 C and 0.073 % at 25 C, and at 105 C the
   third was still 0.038 % short. With 0.3 us of settling at -40 C and
   0.38 us at 25 C a record began on those periods, its halves differed by
   0.04 to 0.05 %, and about a third of the points went to eight periods.
   Settling is now 0.5 us up to 0 C and rises to 0.7 us at 125 C. In
   signoff sim runs of the trim bench at the three corners with three
   mismatch samples each (commit 858b68d) 50 of the 51 records ended at
   four periods (one took eight, at 25 C in an ss_cold sample), the halves
   differed by at most 0.043 %, and a sample's run took 1.6 to 2.1 minutes
   with six at once.

CI budget met by the benches' structure
   With four periods a point the trim and supply records were already as
   short as the 0.05 % bound allows, so the budget had to come from what
   the benches simulate and where. Besides the two entries above, the
   mismatch samples leave out 65 C (in the whole run of c3854f4 every one
   of the 30 samples had its largest residual at -40 or 125 C, and at most
   0.17 C at 65 C), the supply bench times 1.62, 1.8 and 1.98 V at 27 C
   instead of five supplies (the code rose steadily with the supply at all
   three corners in that run), the macro bench stops 1 us after ready
   instead of at 60 us, the active bench takes its two means over 3 and
   2 us instead of 12 and 7 us, and the model bench's transistor code
   times four periods of each ring from a 300 ns period guess instead of
   a 650 ns one. The clean-clone run of commit 858b68d (2026-12-21,
   8 cores) took 24 minutes (1459 s) and 129.5 run-minutes: 70.9 in the
   33 trim runs, 19.4 macro, 14.4 model (three of them the planted fault's),
   13.1 supply, 4.0 flow, 3.0 wake and 4.7 for the rest, and the run of
   the next commit, 71ce636, took 23 minutes (1405 s) and 126.7
   run-minutes. Every row kept its status. Removing the rig's input buffers changed the order of the
   devices, so the fixed seeds now draw another set of 30 dies:
   residual_mismatch reads 0.49 to 1.96 C (0.37 to 1.45 C before), 0.54 C
   within its limit. The typical residual moved from 0.42 to 0.52 C, as
   the codes at -40 and 105 C moved by 0.021 and 0.014 % with the new
   settling, inside the 0.03 % that the convergence run showed for the
   benches' own error.
