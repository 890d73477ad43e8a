Crossed corners
===============

The locked corners are tt, ss_cold and ff_hot. Their crossings within the
specification's ranges were run once, outside CI, with each block's shortest
bench (``make crossed``, configuration ``benches/diagnostics.toml``). The
limits are the specification's own, and the ring's row is the frequency that
the sequencer's time-out needs at window 12.

Corners
-------

Passives are nominal unless the corner says otherwise.

================== ======= ======== ======== ===================
Corner             Process Supply   Temp     R and C
================== ======= ======== ======== ===================
ss_cold_nominal    ss      1.62 V   -40 C    nominal
ss_hot             ss      1.62 V   125 C    nominal
ff_cold            ff      1.98 V   -40 C    nominal
ff_hot_low_supply  ff      1.62 V   125 C    low
sf_cold_low        sf      1.62 V   -40 C    nominal
sf_cold_high       sf      1.98 V   -40 C    nominal
sf_hot_low         sf      1.62 V   125 C    nominal
sf_hot_high        sf      1.98 V   125 C    nominal
fs_cold_low        fs      1.62 V   -40 C    nominal
fs_cold_high       fs      1.98 V   -40 C    nominal
fs_hot_low         fs      1.62 V   125 C    nominal
fs_hot_high        fs      1.98 V   125 C    nominal
ss_low_rc          ss      1.62 V   -40 C    low
ff_high_rc         ff      1.98 V   125 C    high
================== ======= ======== ======== ===================

Results
-------

The table below is from the circuit with the PTAT ring on a 1:1 copy of I_P
and R2 of 29 units. The crossings have not been run again since the PTAT ring
moved to a 2:1 copy and R2 to 34 units, and the pending list says so.
``make crossed`` now also runs the supply bench at each process and R and C
of the crossings, which gives the product rings' f_P/f_S at 27 C over
1.62 to 1.98 V in place of the single ring's ratio error below. That column
is still to be taken.

All runs below were made on 2026-12-20. The core start-up (``startup``), the wake
of the whole macro (``wake``, the worst of three wakes of a burst) and the
ring (``ring_point``, one ring with ideal currents of 1 and 2 uA) ran with
the drawn core extracted (R2 of 29 units) and the first-cut ring.
The sleep current (``sleep``) and the process ring (``procring``) ran earlier
the same day with the core schematic, while the comparator ring was in the
tree. Neither the sleeping macro nor the process ring depends on those
blocks' activity.

================== ========== ========== ========== =========== =========== ==========
Corner             startup    wake       sleep      procring    ring at     ring e
                   (us)       (us)       (uA)       (MHz)       2 uA (MHz)  (%)
================== ========== ========== ========== =========== =========== ==========
limit              4          4          1          100         at least 1
ss_cold_nominal    2.57       2.23       0.00003    20.1        3.67        +3.26
ss_hot             1.29       1.08       0.00012    22.4        4.74        +0.96
ff_cold            1.11       0.69       0.00011    46.6        3.80        +0.23
ff_hot_low_supply  1.14       0.72       0.0048     40.1        5.82        -2.80
sf_cold_low        3.29       2.01       0.00003    24.0        3.76        +3.40
sf_cold_high       1.52       0.98       0.00011    38.7        3.65        +1.47
sf_hot_low         1.22       1.03       0.00018    29.8        4.77        +0.18
sf_hot_high        1.21       0.63       0.00028    40.7        3.97        -1.57
fs_cold_low        2.39       1.03       0.00003    25.3        3.95        +2.58
fs_cold_high       1.16       0.72       0.00011    39.1        3.81        +0.51
fs_hot_low         1.00       0.73       0.0044     26.7        4.96        -1.31
fs_hot_high        1.14       0.52       0.0056     37.6        4.07        -2.84
ss_low_rc          2.25       1.87       0.00003    22.9        4.24        +3.14
ff_high_rc         1.53       0.57       0.0071     41.9        3.46        -1.88
================== ========== ========== ========== =========== =========== ==========

Every block works at every crossing, and no row of the specification is
missed there, so no crossed corner is kept as a row of its own. The slowest
start-up is sf at 1.62 V and -40 C (3.29 us against 4 us), the least margin
of any block here, which is worth watching when the core changes.

The ring's ratio error e = f(1 uA)/f(2 uA)/0.5 - 1 is not a row, but it
shows why the first-cut ring fails the supply and residual rows at the
locked corners. It spans -2.8 to +3.4 % over the crossings, so a code trimmed
on one die moves with process, supply and temperature by several degrees.
The comparator ring of the design failure notes holds e within 0.2 to 0.3 %
over the supply at the locked corners, and its crossed figures are still to
be taken once it is in the product.
