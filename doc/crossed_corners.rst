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

All runs below were made on 2026-12-21 on the circuits of commit c1cba60:
the PTAT ring on 1.86 units of the core's I_P copy, R2 of 34 units, a
header of its own for each temperature ring and the drawn core extracted
(capacitance only). The core start-up (``startup``), the wake of the whole
macro (``wake``, the worst of three wakes of a burst), the sleep current
(``sleep``), the process ring (``procring``) and one temperature ring with
ideal currents of 1 and 2 uA (``ring_point``) ran at every crossing.

================== ========== ========== ========== =========== =========== ==========
Corner             startup    wake       sleep      procring    ring at     ring e
                   (us)       (us)       (uA)       (MHz)       2 uA (MHz)  (%)
================== ========== ========== ========== =========== =========== ==========
limit              4          4          1          100         at least 1
ss_cold_nominal    2.42       2.28       3.7e-05    20.1        3.66        +3.52
ss_hot             1.53       1.19       0.00027    22.4        4.73        +1.12
ff_cold            1.05       0.76       0.0002     46.6        3.80        +0.34
ff_hot_low_supply  1.30       0.77       0.0086     40.1        5.82        -2.72
sf_cold_low        3.43       2.12       3.9e-05    24.0        3.75        +3.69
sf_cold_high       1.12       1.11       0.00019    38.7        3.65        +1.55
sf_hot_low         1.45       1.16       0.00036    29.8        4.76        +0.28
sf_hot_high        1.39       0.70       0.00058    40.7        3.97        -1.58
fs_cold_low        2.30       1.17       3.9e-05    25.3        3.93        +2.85
fs_cold_high       1.16       0.78       0.00019    39.1        3.80        +0.63
fs_hot_low         1.10       0.76       0.0081     26.7        4.96        -1.18
fs_hot_high        1.30       0.55       0.01       37.6        4.07        -2.84
ss_low_rc          2.09       1.97       3.7e-05    22.9        4.22        +3.45
ff_high_rc         1.72       0.59       0.012      41.9        3.46        -1.88
================== ========== ========== ========== =========== =========== ==========

The supply bench ran once for each process and R and C of the crossings
(it sets its own supply and temperature). Its columns are the product
rings' f_P/f_S at 27 C and 1.8 V, how far that ratio moves over 1.62 to
1.98 V (peak to peak), the code shift in C at the run's own slope (the
specification's supply_shift, limit 1.5 C), the core's own
I_P/(I_P + I_V) shift, and the largest difference between the halves of a
record (bound 0.05 %).

================== ========== ============ ============ ============ ==========
Process, R and C   f_P/f_S    f_P/f_S      code shift   core ratio   halves
                   at 1.8 V   shift (%)    (C)          shift (%)    (%)
================== ========== ============ ============ ============ ==========
limit                                      1.5                       0.05
ss, nominal        1.0229     0.23         0.83         0.15         0.046
ff, nominal        1.0379     0.25         0.85         0.10         0.047
ff, low            1.0382     0.28         0.95         0.11         0.045
sf, nominal        1.0320     0.29         1.03         0.16         0.047
fs, nominal        1.0298     0.22         0.77         0.09         0.050
ss, low            1.0232     0.25         0.91         0.15         0.049
ff, high           1.0376     0.24         0.82         0.10         0.048
================== ========== ============ ============ ============ ==========

Every block works at every crossing, and no row run here is missed, so no
crossed corner is kept as a row of its own. The residual row is not among
these benches, and it fails at sf, 1.62 V. There the code at -40 C falls well
under the trim line, because the core's PMOS mirror leaves saturation
(core_headroom in the pending list). The slowest start-up is sf at 1.62 V
and -40 C (3.43 us against 4 us), the least margin of any block here. The
largest supply shift is 1.03 C, at sf with nominal R and C, against 0.86 C
at tt (signoff sim run of the same commit).

The single ring's ratio error e = f(1 uA)/f(2 uA)/0.5 - 1 spans -2.8 to
+3.7 % over the crossings. It is not a row: both temperature rings run at
the same current near 20 C, so the part of the period that does not scale
with the current cancels there, and what is left of it is the bend of the
code at -40 C that the residual row shows at ss_cold.
