.. Written by doc/characteristics.py from a whole sign-off run; do not edit.

From ``signoff run`` of each block's configuration, 2026-12-23.

================= ============ ========= ========= ======== =========================== ==== ====================================
Row               Limit        Min       Typ (tt)  Max      Where min / max             Unit Source
================= ============ ========= ========= ======== =========================== ==== ====================================
stage1_gain       12.5 to 13.5 12.88     13.07     13.23    ss_cold / ff_hot            dB   extracted stage in the whole circuit
stage1_f_high     >= 3.2       3.993     4.899     5.944    ss_cold / ff_hot            MHz  extracted stage in the whole circuit
stage2_gain       11.5 to 12.5 11.71     12.09     12.38    ss_cold / ff_hot            dB   extracted stage in the whole circuit
stage2_f_high     >= 6.4       7.837     9.215     10.73    ss_cold / ff_hot            MHz  extracted stage in the whole circuit
input_gain        5.2 to 6.2   5.411     5.583     5.69     ss_cold / ff_hot            dB   extracted block
input_f_high      >= 2.7       2.77      3.235     3.811    ss_cold / ff_hot            MHz  extracted block
dcoc_phase_margin >= 45        89.45     90.03     90.67    ff_hot / ss_cold            deg  extracted block
dcoc_gain_margin  >= 10        30.07     31.1      32.26    ff_hot / ss_cold            dB   extracted block
bias_startup      <= 50        5.41      6.117     8.985    ff_hot / ss_cold            us   extracted block
off_current       <= 1         0.0002241 0.0002241 0.009599 tt code 15 / ff_hot code 15 uA   extracted block
================= ============ ========= ========= ======== =========================== ==== ====================================
