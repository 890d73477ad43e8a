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

Comparisons in ngspice's control language
   A ``>`` inside ``let`` is taken as output redirection, which silently wrote
   a file and gave a code of 0. The benches use ``gt``, ``lt`` and ``le``.

Unknown flops at time zero in Icarus
   Flops reset through a net that is low from time zero see no negative edge,
   so they stay unknown until the first clock. The reset test must drive
   rst_n from high to low, or check after a clock edge.
